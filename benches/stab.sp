Healm loop stability: conveyor, tuning and bias steps at 80 uS
.param itun=20u
.include harness.sp
.include dut_cosim.sp
.param titun=3.2u itun_step=0.1
.param tvref=5.8u vref_step=0.05

* 20 mV differential step for the conveyor loops
VINP inp_src 0 pwl(0 {vdd/2} 3.0u {vdd/2} 3.0001u {vdd/2+0.01})
VINN inn_src 0 pwl(0 {vdd/2} 3.0u {vdd/2} 3.0001u {vdd/2-0.01})

.control
set num_threads=1
save i(voutp) i(voutn) v(xdut.vf2) v(xdut.xbias.rtop) v(xdut.vfol) v(xdut.ve0)
tran 1n 6.8u 2.8u
let iout = i(voutp) - i(voutn)
let ib = v(xdut.xbias.rtop)

* overshoot beyond the final value, in either direction, as a share of the step
meas tran c_init avg iout from=2.9u to=2.99u
meas tran c_final avg iout from=3.08u to=3.15u
meas tran c_max max iout from=3.0u to=3.15u
meas tran c_min min iout from=3.0u to=3.15u
let c_up = (c_max - c_final) / (c_final - c_init)
let c_down = (c_min - c_final) / (c_final - c_init)
let conveyor_overshoot_pct = 50 * (c_up + c_down + abs(c_up - c_down))
print conveyor_overshoot_pct

meas tran t_init avg v(xdut.vf2) from=3.1u to=3.19u
meas tran t_final avg v(xdut.vf2) from=5.5u to=5.75u
meas tran t_max max v(xdut.vf2) from=3.2u to=5.75u
meas tran t_min min v(xdut.vf2) from=3.2u to=5.75u
let t_up = (t_max - t_final) / (t_final - t_init)
let t_down = (t_min - t_final) / (t_final - t_init)
let tune_overshoot_pct = 50 * (t_up + t_down + abs(t_up - t_down))
print tune_overshoot_pct

meas tran b_init avg ib from=5.6u to=5.79u
meas tran b_final avg ib from=6.6u to=6.8u
meas tran b_max max ib from=5.8u to=6.8u
meas tran b_min min ib from=5.8u to=6.8u
let b_up = (b_max - b_final) / (b_final - b_init)
let b_down = (b_min - b_final) / (b_final - b_init)
let bias_overshoot_pct = 50 * (b_up + b_down + abs(b_up - b_down))
print bias_overshoot_pct

* the same VREF step moves the inputs of both bias buffers, VREF itself for VE0 and the
* follower replica's gate for VFOL
meas tran f_init avg v(xdut.vfol) from=5.6u to=5.79u
meas tran f_final avg v(xdut.vfol) from=6.6u to=6.8u
meas tran f_max max v(xdut.vfol) from=5.8u to=6.8u
meas tran f_min min v(xdut.vfol) from=5.8u to=6.8u
let f_up = (f_max - f_final) / (f_final - f_init)
let f_down = (f_min - f_final) / (f_final - f_init)
let vfol_overshoot_pct = 50 * (f_up + f_down + abs(f_up - f_down))
print vfol_overshoot_pct

meas tran e_init avg v(xdut.ve0) from=5.6u to=5.79u
meas tran e_final avg v(xdut.ve0) from=6.6u to=6.8u
meas tran e_max max v(xdut.ve0) from=5.8u to=6.8u
meas tran e_min min v(xdut.ve0) from=5.8u to=6.8u
let e_up = (e_max - e_final) / (e_final - e_init)
let e_down = (e_min - e_final) / (e_final - e_init)
let ve0_overshoot_pct = 50 * (e_up + e_down + abs(e_up - e_down))
print ve0_overshoot_pct
.endc
.end
