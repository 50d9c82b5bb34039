Healm release with 50 mV differential, then common-mode moves and full swing
* Design review R3. The inputs carry +50 mV differential through SLEEP, RESET and
* RELEASE, the most that the specification allows at release, so the follower gates
* are reset with that offset on their plates. After READY the offset goes, the common
* mode steps up 0.1 V and the 1 Vpp differential sine runs for two cycles, then the
* common mode steps down to 0.1 V below mid-supply for two more. The bench prints the
* highest follower gate over the upper half, the lowest X over the lower half, and the
* least drain-to-gate voltage of the followers (M1's drain, under its cascode), on both
* conveyors of the main pair.
* ITUN for the 40 uS target; --at itun=... overrides it
.param itun=10u
.include harness.sp
.include dut_cosim.sp

VCM cm 0 pwl(0 {vdd/2} 2.75u {vdd/2} 2.76u {vdd/2+0.1} 4.9u {vdd/2+0.1} 4.91u {vdd/2-0.1})
VOFS ofs 0 pwl(0 0.025 2.75u 0.025 2.76u 0)
BINP inp_src 0 V = v(cm) + v(ofs) + (time > 2.9u ? 0.25*sin(2*pi*1e6*(time - 2.9u)) : 0)
BINN inn_src 0 V = v(cm) - v(ofs) - (time > 2.9u ? 0.25*sin(2*pi*1e6*(time - 2.9u)) : 0)

.control
set num_threads=1
save v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.xcp_g) v(xdut.xcore.xcn_g)
+ v(xdut.xcore.xcp_d1) v(xdut.xcore.xcn_d1)
tran 2n 6.9u
* just after release, 0.7 us after PD falls
meas tran g_p_release find v(xdut.xcore.xcp_g) at=1.2u
meas tran g_n_release find v(xdut.xcore.xcn_g) at=1.2u
* common mode up: highest gate, least follower drain-to-gate
meas tran fg_max_p max v(xdut.xcore.xcp_g) from=2.75u to=4.9u
meas tran fg_max_n max v(xdut.xcore.xcn_g) from=2.75u to=4.9u
let dg_p = v(xdut.xcore.xcp_d1) - v(xdut.xcore.xcp_g)
let dg_n = v(xdut.xcore.xcn_d1) - v(xdut.xcore.xcn_g)
meas tran dg_min_p min dg_p from=2.75u to=4.9u
meas tran dg_min_n min dg_n from=2.75u to=4.9u
* common mode down: lowest X
meas tran x_min_p min v(xdut.xcore.xp) from=4.9u to=6.9u
meas tran x_min_n min v(xdut.xcore.xn) from=4.9u to=6.9u
let fg_max = fg_max_p
if fg_max_n > fg_max
  let fg_max = fg_max_n
end
let x_min = x_min_p
if x_min_n < x_min
  let x_min = x_min_n
end
let d_minus_g_min = dg_min_p
if dg_min_n < d_minus_g_min
  let d_minus_g_min = dg_min_n
end
print fg_max x_min d_minus_g_min
.endc
.end
