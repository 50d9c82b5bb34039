Healm wake-up: PD release to Gm within 2 % of its final value
.include harness.sp
* The sequencer as transistors: its clock edges up to READY kick the output
.include dut.sp
* 0.2 us of SLEEP before PD falls: SLEEP is the operating point at time zero, and the
* wake-up after 50 us of SLEEP reads the same (wake_sleep deck)
.param tpd=0.2u
* 5 ns steps at most: the same wake-up time to 0.2 ns as 2 ns (ss_cold, 80 uS), 9 % less CPU
.param tmax_wake=5n
.include wake_body.sp
.end
