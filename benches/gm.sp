Healm Gm from two DC levels after READY
.include harness.sp
.include dut_cosim.sp

* reltol 1e-3 in place of signoff's 1e-4: at the three corners and targets Gm moved by
* 0.015 % at most, in half the time steps
.option reltol=1e-3
.include levels.sp
.end
