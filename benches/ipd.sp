Healm power-down supply current with the clock running
.param itun=10u
.include harness.sp
* The sequencer as transistors: its leakage is part of the figure
.include dut.sp

VINP inp_src 0 {vdd/2}
VINN inn_src 0 {vdd/2}

* PD never falls in this run
.param tpd=1

.control
set num_threads=1
save i(vdd)
tran 1n 3u
meas tran idd_avg avg i(vdd) from=1u to=3u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
