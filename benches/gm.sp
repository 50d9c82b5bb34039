Healm Gm from two DC levels after READY
.include harness.sp
.include dut_cosim.sp
.include levels.sp
.end
