Healm wake-up: PD release to Gm within 2 % of its final value
.include harness.sp

* 0.2 V differential from just after RELEASE, so the output current tracks Gm while the loop tunes
VINP inp_src 0 pwl(0 {vdd/2} {tpd+0.7u} {vdd/2} {tpd+0.71u} {vdd/2+0.1})
VINN inn_src 0 pwl(0 {vdd/2} {tpd+0.7u} {vdd/2} {tpd+0.71u} {vdd/2-0.1})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(voutp) i(voutn) v(xdut.vf2) v(xdut.xcore.xcp.d) v(xdut.xcore.xcp.fgi) v(xdut.xcore.xcp.fgo) v(xdut.xcore.xca.g) v(xdut.xcore.pla)
tran 2n 5.5u
let iout = i(voutp) - i(voutn)
wrdata wake.dat iout
* release state and the replica step, for the design review
* The follower gates ring for about 80 ns after release while node D settles, so the
* step is taken from 1.12 us, just before TUNE.
meas tran d_release find v(xdut.xcore.xcp.d) at=1.0u
meas tran fgi_release find v(xdut.xcore.xcp.fgi) at=1.0u
meas tran fgo_release find v(xdut.xcore.xcp.fgo) at=1.0u
meas tran ga_before find v(xdut.xcore.xca.g) at=1.12u
meas tran ga_after find v(xdut.xcore.xca.g) at=1.4u
meas tran pa_before find v(xdut.xcore.pla) at=1.12u
meas tran pa_after find v(xdut.xcore.pla) at=1.4u
let replica_a = (ga_after - ga_before) / (pa_after - pa_before)
print replica_a
.endc
.end
