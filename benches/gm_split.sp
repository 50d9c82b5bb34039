Healm Gm error split into the attenuation of the main pair and of the replica
* Same wake-up and input levels as the gm deck. Gm / (ITUN / VT) follows a_main / a_rep,
* times the ratio of MI current to X difference in the main pair against the replica
* (conversion, ideally 1), times k_main / k_rep (vf2_sweep deck).
* Run with --schematic, because it reads MI currents by their schematic names.
.param tpd=0.2u
.include harness.sp
.include dut_cosim.sp

VINP inp_src 0 pwl(0 {vdd/2} 2.3u {vdd/2} 2.31u {vdd/2+0.05} 2.7u {vdd/2+0.05} 2.71u {vdd/2-0.05})
VINN inn_src 0 pwl(0 {vdd/2} 2.3u {vdd/2} 2.31u {vdd/2-0.05} 2.7u {vdd/2-0.05} 2.71u {vdd/2+0.05})

.control
set num_threads=1
save v(inp) v(inn) i(voutp) i(voutn) v(ready) v(xdut.vf2) v(xdut.e) v(xdut.ve0) v(xdut.xcore.pla)
+ v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.xa) v(xdut.xcore.xb)
+ v(xdut.xcore.xcp.g) v(xdut.xcore.xcn.g) v(xdut.xcore.xca.g) v(xdut.xcore.xcb.g)
+ @m.xdut.xcore.xcp.xmi1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcn.xmi1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xca.xmi1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcb.xmi1.msky130_fd_pr__pfet_01v8[id]
tran 1n 3.06u 0 5n

* main pair between the gm deck's two input levels
let vin = v(inp) - v(inn)
let iout = i(voutp) - i(voutn)
let x_main = v(xdut.xcore.xp) - v(xdut.xcore.xn)
let g_main = v(xdut.xcore.xcp.g) - v(xdut.xcore.xcn.g)
let mi_main = @m.xdut.xcore.xcp.xmi1.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xcore.xcn.xmi1.msky130_fd_pr__pfet_01v8[id]
meas tran vin_a avg vin from=2.46u to=2.66u
meas tran vin_b avg vin from=2.86u to=3.06u
meas tran iout_a avg iout from=2.46u to=2.66u
meas tran iout_b avg iout from=2.86u to=3.06u
meas tran x_main_a avg x_main from=2.46u to=2.66u
meas tran x_main_b avg x_main from=2.86u to=3.06u
meas tran g_main_a avg g_main from=2.46u to=2.66u
meas tran g_main_b avg g_main from=2.86u to=3.06u
meas tran mi_main_a avg mi_main from=2.46u to=2.66u
meas tran mi_main_b avg mi_main from=2.86u to=3.06u
let gm_us = (iout_b - iout_a) / (vin_b - vin_a) * 1e6
let a_main = (x_main_b - x_main_a) / (vin_b - vin_a)
let gate_main = (g_main_b - g_main_a) / (vin_b - vin_a)

* replica, A - B from just before TUNE to READY, read on the difference as in the wake deck
let x_rep = v(xdut.xcore.xa) - v(xdut.xcore.xb)
let g_rep = v(xdut.xcore.xca.g) - v(xdut.xcore.xcb.g)
let mi_rep = @m.xdut.xcore.xca.xmi1.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xcore.xcb.xmi1.msky130_fd_pr__pfet_01v8[id]
meas tran x_rep_before find x_rep at=0.82u
meas tran x_rep_after avg x_rep from=2.7u to=2.9u
meas tran g_rep_before find g_rep at=0.82u
meas tran g_rep_after avg g_rep from=2.7u to=2.9u
meas tran mi_rep_before find mi_rep at=0.82u
meas tran mi_rep_after avg mi_rep from=2.7u to=2.9u
meas tran plate_before find v(xdut.xcore.pla) at=0.82u
meas tran plate_after avg v(xdut.xcore.pla) from=2.7u to=2.9u
let a_rep = (x_rep_after - x_rep_before) / (plate_after - plate_before)
let gate_rep = (g_rep_after - g_rep_before) / (plate_after - plate_before)
let a_ratio = a_main / a_rep
* R between the main X nodes is four times the replica's, so the replica's MI current per
* volt of X difference is four times the main pair's when both convert alike
let conversion = ((mi_main_b - mi_main_a) / (x_main_b - x_main_a)) / ((mi_rep_after - mi_rep_before) / (x_rep_after - x_rep_before) / 4)

meas tran vf2 find v(xdut.vf2) at=3.05u
meas tran e find v(xdut.e) at=3.05u
meas tran ve0 find v(xdut.ve0) at=3.05u
let e_minus_ve0_mv = (e - ve0) * 1000
print gm_us a_main a_rep a_ratio gate_main gate_rep conversion e_minus_ve0_mv
.endc
.end
