* Sequencer wake timing and sleep current on transistors, fast corner at 125 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/healm_seq.sp
.param supply = 1.98
.temp 125
.include seq_bench.spice

.control
set num_threads=1
tran 0.1n 3.5u 0 0.5n

* Wake timing from the PD edge
meas tran t_pd when v(pd)=0.99 fall=1
meas tran t_fg when v(fg_reset)=0.99 fall=1
meas tran t_tune when v(tune)=0.99 rise=1
meas tran t_plate when v(plate)=0.99 rise=1
meas tran t_ready when v(ready)=0.99 rise=1
let ready_delay_us = (t_ready - t_pd) * 1e6
let fg_release_us = (t_fg - t_pd) * 1e6
let plate_delay_ns = (t_plate - t_tune) * 1e9

* Return to SLEEP when PD rises, PLATE off before TUNE
meas tran t_pd_rise when v(pd)=0.99 rise=1
meas tran t_bias_off when v(bias_en)=0.99 fall=1
meas tran t_tune_off when v(tune)=0.99 fall=1
meas tran t_plate_off when v(plate)=0.99 fall=1
let sleep_delay_ns = (t_bias_off - t_pd_rise) * 1e9
let plate_lead_ps = (t_tune_off - t_plate_off) * 1e12

* Supply current, four clock cycles asleep and three after READY
meas tran idd_sleep avg i(vdd) from=0.15u to=0.55u
meas tran idd_ready avg i(vdd) from=2.9u to=3.2u
let idd_sleep_ua = -idd_sleep * 1e6
let idd_ready_ua = -idd_ready * 1e6

print ready_delay_us fg_release_us plate_delay_ns sleep_delay_ns plate_lead_ps idd_sleep_ua idd_ready_ua
.endc
.end
