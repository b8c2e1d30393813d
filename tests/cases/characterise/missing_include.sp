* A deck whose included file is missing, so ngspice stops in batch mode
.include no_such_file.sp
VDD vdd 0 1.2
RL vdd 0 1k
.tran 1n 2n
.end
