Healm Gm bandwidth from a small differential step after READY
.include harness.sp
.include dut_cosim.sp

* 20 mV differential step with a 50 ps edge, well after READY
VINP inp_src 0 pwl(0 {vdd/2} 3.0u {vdd/2} 3.00005u {vdd/2+0.01})
VINN inn_src 0 pwl(0 {vdd/2} 3.0u {vdd/2} 3.00005u {vdd/2-0.01})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(inp) v(inn) i(voutp) i(voutn)
tran 1n 3.1u 2.9u
let vin = v(inp) - v(inn)
let iout = i(voutp) - i(voutn)
wrdata bw.dat vin iout
.endc
.end
