* PUNDEL whole circuit at 100 MS/s with a clock duty of 45 %
.include bench/func.sp
.param duty=0.45
.end
