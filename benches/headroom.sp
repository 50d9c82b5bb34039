Healm headroom: every stack at READY, main pair at rest and replica stepped
* Inner nets and MO's VDSAT are read by their schematic names: run with --schematic
.param itun=20u
.include harness.sp
.include dut_cosim.sp

VINP inp_src 0 {vdd/2}
VINN inn_src 0 {vdd/2}

.control
set num_threads=1
save all @m.xdut.xcore.xca.xmo1.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 2.8u 2.7u
let vdd_node = v(vdd)
meas tran supply find vdd_node at=2.75u
meas tran x_main find v(xdut.xcore.xp) at=2.75u
meas tran x_sink_mid find v(xdut.xcore.xcp.sx) at=2.75u
meas tran x_replica_b find v(xdut.xcore.xb) at=2.75u
meas tran follower_fg find v(xdut.xcore.xcp.g) at=2.75u
meas tran follower_fg_a find v(xdut.xcore.xca.g) at=2.75u
meas tran node_d find v(xdut.xcore.xcp.d) at=2.75u
meas tran node_d_a find v(xdut.xcore.xca.d) at=2.75u
meas tran fg_mi find v(xdut.xcore.xcp.fgi) at=2.75u
meas tran fg_mo find v(xdut.xcore.xcp.fgo) at=2.75u
meas tran fg_mo_a find v(xdut.xcore.xca.fgo) at=2.75u
meas tran mo_drain find v(xdut.xcore.xcp.md) at=2.75u
meas tran mo_drain_a find v(xdut.xcore.xca.md) at=2.75u
meas tran mi_drain find v(xdut.xcore.xcp.mid) at=2.75u
meas tran node_e find v(xdut.e) at=2.75u
meas tran node_eb find v(xdut.eb) at=2.75u
meas tran ve0 find v(xdut.ve0) at=2.75u
meas tran vf1 find v(xdut.vf1) at=2.75u
meas tran vf2 find v(xdut.vf2) at=2.75u
meas tran pc find v(xdut.pc) at=2.75u
meas tran pb find v(xdut.pb) at=2.75u
meas tran nb find v(xdut.nb) at=2.75u
meas tran nc find v(xdut.nc) at=2.75u
meas tran vfol find v(xdut.vfol) at=2.75u
meas tran k_sink_gate find v(xdut.xcore.dk) at=2.75u
let mo_vdsat_vector = abs(@m.xdut.xcore.xca.xmo1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mo_vdsat_a find mo_vdsat_vector at=2.75u
let d_headroom = supply - node_d
let mo_vsd = supply - mo_drain
let mo_vsd_a = supply - mo_drain_a
let mo_margin_a = mo_vsd_a - mo_vdsat_a
let mi_vsd = supply - mi_drain
print d_headroom mo_vsd mo_vsd_a mi_vsd mo_margin_a
.endc
.end
