Healm active supply current after READY
.include harness.sp
* The sequencer as transistors: its idle current with the clock running is part of the figure
.include dut.sp

VINP inp_src 0 {vdd/2}
VINN inn_src 0 {vdd/2}

.control
set num_threads=1
save i(vdd)
tran 2n 3.3u 2.7u
meas tran idd_avg avg i(vdd) from=2.8u to=3.3u
let idd_ma = -idd_avg * 1e3
print idd_ma
.endc
.end
