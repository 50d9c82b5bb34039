Healm main follower-gate drift after READY, zero input
.include harness.sp
.include dut_cosim.sp
.param tpd=0.2u

VINP inp_src 0 {vdd/2}
VINN inn_src 0 {vdd/2}

.control
set num_threads=1
set numdgt=12
save v(xdut.xcore.xcp_g) v(xdut.xcore.xcn_g) v(xdut.xcore.xca_g)
tran 5n 33u 2.9u 5n

* slope of each gate from 3 us to 33 us, in mV/ms
meas tran gp_start find v(xdut.xcore.xcp_g) at=3u
meas tran gp_end find v(xdut.xcore.xcp_g) at=33u
meas tran gn_start find v(xdut.xcore.xcn_g) at=3u
meas tran gn_end find v(xdut.xcore.xcn_g) at=33u
meas tran ga_start find v(xdut.xcore.xca_g) at=3u
meas tran ga_end find v(xdut.xcore.xca_g) at=33u
let gp_mv_ms = (gp_end - gp_start) / 30e-6
let gn_mv_ms = (gn_end - gn_start) / 30e-6
let replica_mv_ms = (ga_end - ga_start) / 30e-6
let g_drift_mv_ms = gp_mv_ms
if abs(gn_mv_ms) > abs(gp_mv_ms)
  let g_drift_mv_ms = gn_mv_ms
end
print gp_mv_ms gn_mv_ms replica_mv_ms g_drift_mv_ms
.endc
.end
