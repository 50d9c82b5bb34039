healm_bias block bench

* Supplies, the block's own and one for the loads
vdut vdd 0 {vdd}
vload vddl 0 {vdd}
vrefs vrefsrc 0 pwl(0 1.0 6u 1.0 6.001u 1.05)
rref vrefsrc vref 1k
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
venn enn 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd})

xdut vdd 0 vref en enn pb nb nc pc vfol ve0 healm_bias

* PB loads, four node-D sources into 1.2 V
vd12 d12 0 1.2
vipb dp1 d12 0
xlp1 dp1 pb vddl vddl sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlp2 d12 pb vddl vddl sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlp3 d12 pb vddl vddl sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlp4 d12 pb vddl vddl sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NB and NC loads, ten cascoded sinks from X at 0.35 V
vxs xs 0 0.35
vinb xs dn1 0
xln1 m1 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc1 dn1 nc m1 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln2 m2 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc2 xs nc m2 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln3 m3 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc3 xs nc m3 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln4 m4 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc4 xs nc m4 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln5 m5 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc5 xs nc m5 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln6 m6 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc6 xs nc m6 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln7 m7 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc7 xs nc m7 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln8 m8 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc8 xs nc m8 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xln9 m9 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlc9 xs nc m9 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Tenth sink with its X swept down late in the run
vxr xr 0 pwl(0 0.35 7.5u 0.35 8.5u 0.1)
vinr xr dnr 0
xlnr mr nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlcr dnr nc mr 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Output mirror MO with its cascode on PC, at the ends of its current range
* Bench current sources set MO's gate through a diode of the same eight units, as in
* healm_conveyor, with its W = 120 um cascode.
.subckt mostack vddl pc out iset=17.5u
imo g 0 {iset}
xd1 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd2 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd3 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd4 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd5 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd6 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd7 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd8 g g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo1 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo4 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo5 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo6 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo7 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo8 s g vddl vddl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc out pc s vddl sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
.ends
voh oh 0 {vdd/2+0.3}
vol ol 0 {vdd/2-0.3}
xmohh vddl pc oh mostack iset=196u
xmolh vddl pc oh mostack iset=17.5u
xmohl vddl pc ol mostack iset=196u
xmoll vddl pc ol mostack iset=17.5u

* VFOL load and a 0.2 pC kick
cf1 vfol 0 1.5p
cf2 vfol 0 1.5p
cf3 vfol 0 1.5p
cf4 vfol 0 1.5p
ikick vfol 0 pulse(0 20u 3u 1n 1n 10n 1)

* V_E0 load, R_E to 1.0 V, and a 10 uA step into it
ve10 e10 0 1.0
rre ve0 e10 18k
ie0 0 ve0 pulse(0 10u 4u 1n 1n 1u 1)

.control
set num_threads=1
save vdut#branch vipb#branch vinb#branch vinr#branch pb nb nc pc vfol ve0 vref xr m1 xdut.fg
+ @m.xln1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmohh.xc.msky130_fd_pr__pfet_01v8[vdsat] @m.xmolh.xc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xmohl.xc.msky130_fd_pr__pfet_01v8[vdsat] @m.xmoll.xc.msky130_fd_pr__pfet_01v8[vdsat]
+ xmohh.s xmolh.s xmohl.s xmoll.s vdd oh ol
tran 0.5n 10u 0 2n

* Bias lines and unit currents
meas tran pb_v find v(pb) at=5.9u
meas tran nb_v find v(nb) at=5.9u
meas tran nc_v find v(nc) at=5.9u
meas tran pc_v find v(pc) at=5.9u
meas tran vfol_v find v(vfol) at=2.9u
meas tran ve0_v find v(ve0) at=3.9u
let ipb = i(vipb)*1e6
let inb = i(vinb)*1e6
meas tran ib_pb_ua avg ipb from=5.5u to=5.9u
meas tran ib_nb_ua avg inb from=5.5u to=5.9u

* X stack
let xmg = v(m1) - @m.xln1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran x_bottom_margin find xmg at=5.9u
meas tran x_bottom_vds find v(m1) at=5.9u
let inr = i(vinr)
meas tran inr0 find inr at=7.5u
let rr = inr/inr0
meas tran x_min_t when rr=0.99 fall=1 from=7.5u to=8.5u

* Output mirror headroom with its cascode on PC, outputs at VDD/2 + 0.3 V and VDD/2 - 0.3 V
let mo_vsd_hi = v(vdd) - v(xmohh.s)
let mo_vsd_lo = v(vdd) - v(xmolh.s)
meas tran mo_vsd_196u find mo_vsd_hi at=5.9u
meas tran mo_vsd_17u find mo_vsd_lo at=5.9u
let cm_hh = v(xmohh.s) - v(oh) - abs(@m.xmohh.xc.msky130_fd_pr__pfet_01v8[vdsat])
let cm_lh = v(xmolh.s) - v(oh) - abs(@m.xmolh.xc.msky130_fd_pr__pfet_01v8[vdsat])
meas tran casc_margin_196u find cm_hh at=5.9u
meas tran casc_margin_17u find cm_lh at=5.9u
let cm_hl = v(xmohl.s) - v(ol) - abs(@m.xmohl.xc.msky130_fd_pr__pfet_01v8[vdsat])
let cm_ll = v(xmoll.s) - v(ol) - abs(@m.xmoll.xc.msky130_fd_pr__pfet_01v8[vdsat])
meas tran casc_margin_196u_lo find cm_hl at=5.9u
meas tran casc_margin_17u_lo find cm_ll at=5.9u

* Follower level and its settling
meas tran vfol_replica find v(xdut.fg) at=2.9u
let verr = abs(v(vfol) - vfol_v)
meas tran vfol_settle_abs when verr=5m cross=last from=1u to=2.95u
let vfol_settle_ns = (vfol_settle_abs - 1u)*1e9
let kerr = abs(v(vfol) - vfol_v)
meas tran vfol_kick_max max kerr from=3u to=3.9u
meas tran vfol_kick_end when kerr=5m cross=last from=3u to=3.9u
let vfol_kick_ns = (vfol_kick_end - 3u)*1e9

* V_E0 under a 10 uA step
let e0err = abs(v(ve0) - ve0_v)
meas tran ve0_step_max max e0err from=4u to=5.5u
meas tran ve0_loaded avg v(ve0) from=4.8u to=4.99u
let ve0_shift = abs(ve0_loaded - ve0_v)*1000

* Supply current, active and in SLEEP
let idd = -i(vdut)*1e6
meas tran idd_active_ua avg idd from=2.5u to=2.9u
meas tran idd_sleep_ua avg idd from=0.8u to=0.95u
meas tran idd_resleep_ua avg idd from=9.8u to=10u

* IB step response to a 5 % VREF step
meas tran ib0 avg ipb from=5.8u to=5.99u
meas tran ib1 avg ipb from=7.2u to=7.4u
meas tran ibmax max ipb from=6u to=7.4u
let ib_overshoot_pct = (ibmax - ib1)/(ib1 - ib0)*100
let ib_step_pct = (ib1 - ib0)/ib0*100

let ib95 = ib0*0.95
meas tran ib_rise_abs when ipb=ib95 rise=1 from=1u to=3u
let ib_rise_ns = (ib_rise_abs - 1u)*1e9
let rerr = abs(v(xdut.fg) - vfol_replica)
meas tran rep_settle_abs when rerr=5m cross=last from=1u to=2.95u
let replica_settle_ns = (rep_settle_abs - 1u)*1e9
let x_min_v = 0.35 - (x_min_t - 7.5u)*0.25e6
echo "ib_rise_ns = $&ib_rise_ns"
echo "replica_settle_ns = $&replica_settle_ns"
let vfol_kick = vfol_kick_max*1000
let ve0_step = ve0_step_max*1000
echo "pb = $&pb_v"
echo "nb = $&nb_v"
echo "nc = $&nc_v"
echo "pc = $&pc_v"
echo "vfol = $&vfol_v"
echo "vfol_replica = $&vfol_replica"
echo "ve0 = $&ve0_v"
echo "ib_pb_ua = $&ib_pb_ua"
echo "ib_nb_ua = $&ib_nb_ua"
echo "x_bottom_vds = $&x_bottom_vds"
echo "x_bottom_margin = $&x_bottom_margin"
echo "x_min = $&x_min_v"
echo "mo_vsd_196u = $&mo_vsd_196u"
echo "mo_vsd_17u = $&mo_vsd_17u"
echo "casc_margin_196u = $&casc_margin_196u"
echo "casc_margin_17u = $&casc_margin_17u"
echo "casc_margin_196u_out_low = $&casc_margin_196u_lo"
echo "casc_margin_17u_out_low = $&casc_margin_17u_lo"
echo "vfol_settle_ns = $&vfol_settle_ns"
echo "vfol_kick_mv = $&vfol_kick"
echo "vfol_kick_recover_ns = $&vfol_kick_ns"
echo "ve0_step_peak_mv = $&ve0_step"
echo "ve0_step_dc_mv = $&ve0_shift"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "idd_resleep_ua = $&idd_resleep_ua"
echo "ib_step_pct = $&ib_step_pct"
echo "ib_overshoot_pct = $&ib_overshoot_pct"
.endc
.end
