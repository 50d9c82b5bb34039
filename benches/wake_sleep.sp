Healm wake-up after 50 us of SLEEP: PD release to Gm within 2 % of its final value
* Design review R5: the floating gates and bias lines sit in SLEEP for 50 us before
* PD falls, so any leakage or slow reset level shows at release (node D, MI and MO gates).
* ITUN for the 40 uS target; --at itun=... overrides it
.param itun=10u
.include harness.sp
* The sequencer as transistors, as in the wake deck
.include dut.sp
.param tpd=50u
* The clock is held low until 1 us before PD falls (the sequencer gates it in SLEEP
* anyway) and steps are 20 ns at most: with the clock running through SLEEP the 55 us
* run did not finish in 30 minutes.
.param tclk=49u
.param tmax_wake=20n
.include wake_body.sp
.end
