Healm THD at 1 MHz and 1.0 Vpp differential, at the common mode of release
.param itun=10u
.include harness.sp
.include dut_cosim.sp

VCM cm 0 {vdd/2}
VINP inp_src cm sin(0 0.25 1meg 2.9u)
VINN inn_src cm sin(0 -0.25 1meg 2.9u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(voutp) i(voutn) v(xdut.xcore.xp) v(xdut.xcore.xcp_g)
tran 2n 7.9u 3.8u 2n
let iout = i(voutp) - i(voutn)
wrdata thd.dat iout
meas tran x_min min v(xdut.xcore.xp)
meas tran fg_max max v(xdut.xcore.xcp_g)
.endc
.end
