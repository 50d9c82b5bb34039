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
* Five clock periods from 1 us: 1.0817 uA at ff_hot, against 1.0755 uA over the twenty
* periods from 1 to 3 us, in half the run time (notes on CI time)
tran 1n 1.5u
meas tran idd_avg avg i(vdd) from=1u to=1.5u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
