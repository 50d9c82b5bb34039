Healm THD at 1 MHz and 1.0 Vpp differential, with the common mode 0.1 V above release, then below
.include harness.sp
.include dut_cosim.sp

* common mode 0.1 V up after READY, then 0.25 V sine on each pin in antiphase; at 7.95 us,
* after the four cycles read up, the common mode goes to 0.1 V below release for four more.
* One transient serves both directions, since a reset would restart the co-simulated logic.
VCM cm 0 pwl(0 {vdd/2} 2.75u {vdd/2} 2.76u {vdd/2+0.1} 7.95u {vdd/2+0.1} 7.96u {vdd/2-0.1})
VINP inp_src cm sin(0 0.25 1meg 2.9u)
VINN inn_src cm sin(0 -0.25 1meg 2.9u)

* reltol 1e-3 in place of signoff's 1e-4: THD within 0.02 dB of the 1e-4 runs at the three
* corners, in 17 % fewer time points (notes on CI time, attempt 5)
.option reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(voutp) i(voutn) v(xdut.xcore.xp) v(xdut.xcore.xcp_g) v(xdut.xcore.xcp_sx)

* 4 ns steps gave the 2 ns figures within 0.02 dB at the three corners, in both directions
tran 4n 13.1u 3.8u 4n
let iout = i(voutp) - i(voutn)
let sink_cascode_vds = v(xdut.xcore.xp) - v(xdut.xcore.xcp_sx)
wrdata thd.dat iout
meas tran x_min_up min v(xdut.xcore.xp) from=3.9u to=7.9u
meas tran fg_max_up max v(xdut.xcore.xcp_g) from=3.9u to=7.9u
meas tran sink_cascode_vds_up min sink_cascode_vds from=3.9u to=7.9u
meas tran sink_vds_up min v(xdut.xcore.xcp_sx) from=3.9u to=7.9u
meas tran x_min_down min v(xdut.xcore.xp) from=9.1u to=13.1u
meas tran fg_max_down max v(xdut.xcore.xcp_g) from=9.1u to=13.1u
meas tran sink_cascode_vds_down min sink_cascode_vds from=9.1u to=13.1u
meas tran sink_vds_down min v(xdut.xcore.xcp_sx) from=9.1u to=13.1u
.endc
.end
