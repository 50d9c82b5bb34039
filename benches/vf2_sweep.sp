Healm open-loop VF2 sweep: incremental and DC mirror ratios of the main and replica pairs
* Design review R1. VF2 is forced to VF1 + dv, so the tuning loop is open; dv steps
* through nine levels after READY. At each level the main pair sees +50 mV and then
* -50 mV on each input, and the bench prints, from the unit device currents of MI and MO:
*   k_main  incremental ratio of the main pair, dI(MO) / dI(MI) between the two input levels
*   k_rep   ratio that the replica measures, (I(MO,A) - I(MO,B)) / (I(MI,A) - I(MI,B))
*   k_dc    DC ratio I(MO) / I(MI) of the main pair at rest, which the first plan compared
*   gm_us   the main pair's Gm from the output currents
* Run with --schematic, because it reads device currents by their schematic names.
.param itun=10u
.include harness.sp
.include dut_cosim.sp

* nine VF2 levels, 0.5 us each, from 3.4 us; dv = -0.2 V to +0.2 V in 50 mV steps
VDV dv 0 pwl(0 0 2.7u 0 2.701u -0.2 3.2u -0.2 3.201u -0.15 3.7u -0.15 3.701u -0.1
+ 4.2u -0.1 4.201u -0.05 4.7u -0.05 4.701u 0 5.2u 0 5.201u 0.05 5.7u 0.05 5.701u 0.1
+ 6.2u 0.1 6.201u 0.15 6.7u 0.15 6.701u 0.2 7.2u 0.2)
BVF2 xdut.vf2 0 V = v(xdut.vf1) + v(dv)
* E is held at VE0, as the closed loop holds it; left free, E ran towards a rail at the
* ends of the sweep and put replica A's output cascode out of saturation
BE xdut.e 0 V = v(xdut.ve0)

* inputs at mid-supply through release; from 3.4 us, +50 mV from 0.2 us to 0.35 us of
* each level and -50 mV for the rest of it (pulse period 0.5 us)
VSQ sq 0 pulse(-1 1 2.9u 1n 1n 0.149u 0.5u)
BINP inp_src 0 V = {vdd/2} + (time > 2.7u ? 0.05*v(sq) : 0)
BINN inn_src 0 V = {vdd/2} - (time > 2.7u ? 0.05*v(sq) : 0)

.control
set num_threads=1
save v(dv) i(voutp) i(voutn) v(ready)
+ @m.xdut.xcore.xcp.xmi1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xcp.xmo1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xca.xmi1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xca.xmo1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xcb.xmi1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xcb.xmo1.msky130_fd_pr__pfet_01v8[id]
tran 2n 7.2u
let imi = @m.xdut.xcore.xcp.xmi1.msky130_fd_pr__pfet_01v8[id]
let imo = @m.xdut.xcore.xcp.xmo1.msky130_fd_pr__pfet_01v8[id]
let imia = @m.xdut.xcore.xca.xmi1.msky130_fd_pr__pfet_01v8[id]
let imoa = @m.xdut.xcore.xca.xmo1.msky130_fd_pr__pfet_01v8[id]
let imib = @m.xdut.xcore.xcb.xmi1.msky130_fd_pr__pfet_01v8[id]
let imob = @m.xdut.xcore.xcb.xmo1.msky130_fd_pr__pfet_01v8[id]
let iout = i(voutp) - i(voutn)
meas tran t_ready when v(ready)=0.8 rise=1
echo "sweep: dv_v k_main k_rep k_dc gm_us k_rep/k_main k_dc/k_main"
let worst_rep = 0
let worst_dc = 0
let k = 0
while k < 9
  let t0 = 2.7u + k*0.5u
  let tp1 = t0 + 0.28u
  let tp2 = t0 + 0.34u
  let tn1 = t0 + 0.43u
  let tn2 = t0 + 0.49u
  meas tran dvk avg v(dv) from=$&tp1 to=$&tp2
  meas tran mi_p avg imi from=$&tp1 to=$&tp2
  meas tran mo_p avg imo from=$&tp1 to=$&tp2
  meas tran mi_n avg imi from=$&tn1 to=$&tn2
  meas tran mo_n avg imo from=$&tn1 to=$&tn2
  meas tran mia avg imia from=$&tn1 to=$&tn2
  meas tran moa avg imoa from=$&tn1 to=$&tn2
  meas tran mib avg imib from=$&tn1 to=$&tn2
  meas tran mob avg imob from=$&tn1 to=$&tn2
  meas tran io_p avg iout from=$&tp1 to=$&tp2
  meas tran io_n avg iout from=$&tn1 to=$&tn2
  let k_main = (mo_p - mo_n) / (mi_p - mi_n)
  let k_rep = (moa - mob) / (mia - mib)
  let k_dc = (mo_p + mo_n) / (mi_p + mi_n)
  let gm_us = abs(io_p - io_n) / 0.2 * 1e6
  let r_rep = k_rep / k_main
  let r_dc = k_dc / k_main
  echo "sweep: $&dvk $&k_main $&k_rep $&k_dc $&gm_us $&r_rep $&r_dc"
  if abs(r_rep - 1) > worst_rep
    let worst_rep = abs(r_rep - 1)
  end
  if abs(r_dc - 1) > worst_dc
    let worst_dc = abs(r_dc - 1)
  end
  let k = k + 1
end
* worst disagreement with the main pair over the sweep: replica ratio, then DC ratio
let rep_error_pct = worst_rep * 100
let dc_error_pct = worst_dc * 100
print rep_error_pct dc_error_pct
.endc
.end
