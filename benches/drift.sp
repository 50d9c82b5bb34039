Healm Gm drift over 20 us after READY
.include harness.sp
.include dut_cosim.sp

* The clock runs for ever, inside the co-simulated logic. With the sequencer as transistors at
* ff_hot and 10 uA, a clock stopped two periods after READY gave a drift of 0.00142 % and a
* running clock 0.00134 %; the clock was stopped then only for the time that its edges cost.

* fixed 0.2 V differential from just after RELEASE
VINP inp_src 0 pwl(0 {vdd/2} {tpd+0.8u} {vdd/2} {tpd+0.81u} {vdd/2+0.1})
VINN inn_src 0 pwl(0 {vdd/2} {tpd+0.8u} {vdd/2} {tpd+0.81u} {vdd/2-0.1})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(voutp) i(voutn) v(xdut.vf2)
tran 5n 23.2u 2.7u 5n
let iout = i(voutp) - i(voutn)
wrdata drift.dat iout
meas tran vf2_start find v(xdut.vf2) at=2.8u
meas tran vf2_end find v(xdut.vf2) at=23.1u
.endc
.end
