Healm whole circuit: wakes through the sequencer, tunes and transconducts
.include harness.sp
.include dut_cosim.sp
.include levels.sp
.end
