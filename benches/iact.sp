Healm active supply current after READY
.include harness.sp

VINP inp_src 0 {vdd/2}
VINN inn_src 0 {vdd/2}

.control
set num_threads=1
save i(vdd)
tran 2n 4.0u 3.4u
meas tran idd_avg avg i(vdd) from=3.5u to=4.0u
let idd_ma = -idd_avg * 1e3
print idd_ma
.endc
.end
