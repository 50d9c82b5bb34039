* Wake-up stimulus and measurements, shared by the wake and wake_sleep decks.
* Times count from PD's fall at {tpd}, which the including deck may move.
* The including deck sets tmax_wake, the largest time step: 5 ns for the wake bench, more
* for a long SLEEP, where nothing moves between clock edges.
.csparam tpd_s = {tpd}
.csparam tmax_s = {tmax_wake}

* 0.2 V differential from just after RELEASE, so the output current tracks Gm while the loop tunes
VINP inp_src 0 pwl(0 {vdd/2} {tpd+0.7u} {vdd/2} {tpd+0.71u} {vdd/2+0.1})
VINN inn_src 0 pwl(0 {vdd/2} {tpd+0.7u} {vdd/2} {tpd+0.71u} {vdd/2-0.1})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(voutp) i(voutn) v(xdut.vf2) v(xdut.xcore.xcp.d) v(xdut.xcore.xcp.fgi) v(xdut.xcore.xcp.fgo) v(xdut.xcore.xca.g) v(xdut.xcore.xcb.g) v(xdut.xcore.pla)
* 3.6 us after PD falls: the final value is the mean of the last 0.3 us, so a wake-up
* of up to 3.3 us, beyond the 3 us limit, still reads as what it is
let t_stop = tpd_s + 3.6u
tran 2n $&t_stop 0 $&tmax_s
let iout = i(voutp) - i(voutn)
wrdata wake.dat iout
* release state and the replica step, for the design review
* The follower gates ring after release while node D settles (about 80 ns at tt, longer
* at ss_cold), and the ringing is the same in both replica conveyors, so the step is read
* on the gate difference A - B, from 0.62 us after PD falls (just before TUNE) to 0.9 us.
let t_release = tpd_s + 0.5u
let t_before = tpd_s + 0.62u
let t_after = tpd_s + 0.9u
meas tran d_release find v(xdut.xcore.xcp.d) at=$&t_release
meas tran fgi_release find v(xdut.xcore.xcp.fgi) at=$&t_release
meas tran fgo_release find v(xdut.xcore.xcp.fgo) at=$&t_release
let gab = v(xdut.xcore.xca.g) - v(xdut.xcore.xcb.g)
meas tran ga_before find gab at=$&t_before
meas tran ga_after find gab at=$&t_after
meas tran pa_before find v(xdut.xcore.pla) at=$&t_before
meas tran pa_after find v(xdut.xcore.pla) at=$&t_after
let replica_a = (ga_after - ga_before) / (pa_after - pa_before)
print replica_a
.endc
