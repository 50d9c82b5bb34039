* Wake-up stimulus and measurements, shared by the wake and wake_sleep decks.
* Times count from PD's fall at {tpd}, which the including deck may move.
* The including deck sets tmax_wake, the largest time step: 5 ns for the wake bench, more
* for a long SLEEP, where nothing moves between clock edges.
.csparam tpd_s = {tpd}
.csparam tmax_s = {tmax_wake}

* 0.2 V differential from just after RELEASE, so the output current tracks Gm while the loop tunes
VINP inp_src 0 pwl(0 {vdd/2} {tpd+0.8u} {vdd/2} {tpd+0.81u} {vdd/2+0.1})
VINN inn_src 0 pwl(0 {vdd/2} {tpd+0.8u} {vdd/2} {tpd+0.81u} {vdd/2-0.1})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(voutp) i(voutn) v(xdut.vf2) v(xdut.xcore.xcp_d) v(xdut.xcore.xcp_fgi) v(xdut.xcore.xcp_fgo) v(xdut.xcore.xca_g) v(xdut.xcore.xcb_g) v(xdut.xcore.pla)
+ v(xdut.xcore.xca_fgi) v(xdut.xcore.xca_fgo) v(xdut.xcore.xp)
* 3.6 us after PD falls: the final value is the mean of the last 0.3 us, so a wake-up
* of up to 3.3 us, beyond the 3 us limit, still reads as what it is
let t_stop = tpd_s + 3.6u
tran 2n $&t_stop 0 $&tmax_s
let iout = i(voutp) - i(voutn)
wrdata wake.dat iout
* release state and the replica step, for the design review
* The follower gates ring after release while node D settles (about 80 ns at tt, longer
* at ss_cold), and the ringing is the same in both replica conveyors, so the step is read
* on the gate difference A - B, from 0.72 us after PD falls (just before TUNE) to 1.0 us.
let t_release = tpd_s + 0.6u
let t_before = tpd_s + 0.72u
let t_after = tpd_s + 1.0u
meas tran d_release find v(xdut.xcore.xcp_d) at=$&t_release
meas tran fgi_release find v(xdut.xcore.xcp_fgi) at=$&t_release
meas tran fgo_release find v(xdut.xcore.xcp_fgo) at=$&t_release
let gab = v(xdut.xcore.xca_g) - v(xdut.xcore.xcb_g)
meas tran ga_before find gab at=$&t_before
meas tran ga_after find gab at=$&t_after
meas tran pa_before find v(xdut.xcore.pla) at=$&t_before
meas tran pa_after find v(xdut.xcore.pla) at=$&t_after
let replica_a = (ga_after - ga_before) / (pa_after - pa_before)
print replica_a

* lowest mirror gate from RELEASE to 0.5 us after it, main P and replica A; node D and X
* dip towards VSS there and pull the floating gates down through CD
let t_dip_end = t_release + 0.5u
meas tran fgi_min min v(xdut.xcore.xcp_fgi) from=$&t_release to=$&t_dip_end
meas tran fgo_min min v(xdut.xcore.xcp_fgo) from=$&t_release to=$&t_dip_end
meas tran fgi_a_min min v(xdut.xcore.xca_fgi) from=$&t_release to=$&t_dip_end
meas tran fgo_a_min min v(xdut.xcore.xca_fgo) from=$&t_release to=$&t_dip_end
meas tran d_release_min min v(xdut.xcore.xcp_d) from=$&t_release to=$&t_dip_end
meas tran x_release_min min v(xdut.xcore.xp) from=$&t_release to=$&t_dip_end
let fg_release_min_v = fgi_min
if fgo_min < fg_release_min_v
  let fg_release_min_v = fgo_min
end
if fgi_a_min < fg_release_min_v
  let fg_release_min_v = fgi_a_min
end
if fgo_a_min < fg_release_min_v
  let fg_release_min_v = fgo_a_min
end
print fg_release_min_v
.endc
