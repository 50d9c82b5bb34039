Healm THD at 1 MHz and 1.0 Vpp differential, after a 0.1 V common-mode step up, then down
.include harness.sp
.include dut_cosim.sp
.param cm_step=0.1

* common mode steps 0.1 V after READY, then 0.25 V sine on each pin in antiphase
VCM cm 0 pwl(0 {vdd/2} 2.75u {vdd/2} 2.76u {vdd/2+cm_step})
VINP inp_src cm sin(0 0.25 1meg 2.9u)
VINN inn_src cm sin(0 -0.25 1meg 2.9u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(voutp) i(voutn) v(xdut.xcore.xp) v(xdut.xcore.xcp_g) v(xdut.xcore.xcp_sx)

* 4 ns steps gave the 2 ns figures within 0.02 dB at the three corners, in both directions, for about 30 % less CPU time
tran 4n 7.9u 3.8u 4n
let iout = i(voutp) - i(voutn)
let sink_cascode_vds = v(xdut.xcore.xp) - v(xdut.xcore.xcp_sx)
wrdata thd_up.dat iout
meas tran x_min_up min v(xdut.xcore.xp)
meas tran fg_max_up max v(xdut.xcore.xcp_g)
meas tran sink_cascode_vds_up min sink_cascode_vds
meas tran sink_vds_up min v(xdut.xcore.xcp_sx)

* step down, a second run from power-down
alterparam cm_step=-0.1
reset
tran 4n 7.9u 3.8u 4n
let iout = i(voutp) - i(voutn)
let sink_cascode_vds = v(xdut.xcore.xp) - v(xdut.xcore.xcp_sx)
wrdata thd_down.dat iout
meas tran x_min_down min v(xdut.xcore.xp)
meas tran fg_max_down max v(xdut.xcore.xcp_g)
meas tran sink_cascode_vds_down min sink_cascode_vds
meas tran sink_vds_down min v(xdut.xcore.xcp_sx)
.endc
.end
