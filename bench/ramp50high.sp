* PUNDEL missing codes at the high end of the +-50 mV range, from the latches on a slow ramp
.include bench/ramp50low.sp
.param low=8.5 high=19.5
.end
