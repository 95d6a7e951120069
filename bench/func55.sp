* PUNDEL whole circuit at 100 MS/s with a clock duty of 55 %
.include bench/func.sp
.param duty=0.55
.end
