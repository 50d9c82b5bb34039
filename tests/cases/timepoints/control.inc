* Control section of rc_included.sp, the same analysis as rc.sp
.control
tran 0.1n 40n
.endc
