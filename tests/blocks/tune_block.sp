healm_tune block bench

* Supplies, tune block on its own source
vdut vdd 0 {vdd}
vbias vddb 0 {vdd}
vrefs vrefsrc 0 1.0
rref vrefsrc vref 1k

* Sequencer levels, DC values are the tuned state for the DC sweeps
ven en 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
venn enn 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vtun tune 0 dc {vdd} pwl(0 0 1.6u 0 1.601u {vdd})
vtunn tunen 0 dc 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0)

xbias vddb 0 vref en enn pb nb nc pc vfol ve0 healm_bias
xdut vdd 0 e eb itun ve0 vf1 vf2 nb pb en enn tune tunen healm_tune

* ITUN through 1 GOhm
iit 0 itun 10u
rit itun 0 1G

* Replica outputs, a behavioural stand-in for the core (mode 1)
* K falls 1/e per 0.216 V of VF2 - VF1, the moderate-inversion FG mirror at ss_cold.
vmode mode 0 1
vddr vddr 0 {vdd}
bra vddr e i = v(mode)*v(en)/v(vdd)*min(max(exp(-(v(vf2)-v(vf1))/0.216),0.3),3)*(50u + 20u*v(tune)/v(vdd))
brb vddr eb i = v(mode)*v(en)/v(vdd)*min(max(exp(-(v(vf2)-v(vf1))/0.216),0.3),3)*(50u - 20u*v(tune)/v(vdd))

* Forced E and VF2 for the mirror and OTA checks (connected by altering the resistors)
vef ef 0 dc 1.0
rfe ef e 1e12
vff ff 0 dc 0.8
rff ff vf2 1e12

* Stepped EB current for the 1:1 check, value in uA
vebamp ebamp 0 0
bieb 0 eb i = v(ebamp)*1e-6*u(time-1.3e-6)

.control
set num_threads=1
save e eb ve0 vf1 vf2 itun nb vdut#branch vef#branch vff#branch tune

* Closed loop at ITUN 5, 10 and 20 uA, settling to 2 mV of the final E and VF2
alter iit dc = 5u
tran 1n 8u 0 5n
meas tran vf1_v find v(vf1) at=7.9u
meas tran vf2_v find v(vf2) at=7.9u
meas tran e_v find v(e) at=7.9u
meas tran ve0_v find v(ve0) at=7.9u
let eerr = (e_v - ve0_v)*1000
let kfin = exp(-(vf2_v - vf1_v)/0.216)
let ed = abs(v(e) - e_v)
meas tran e_settle_abs when ed=2m cross=last from=1.6u to=7.9u
let e_settle_us = (e_settle_abs - 1.6u)*1e6
let dvf = abs(v(vf2) - vf2_v)
meas tran vf2_settle_abs when dvf=2m cross=last from=1.6u to=7.9u
let vf2_settle_us = (vf2_settle_abs - 1.6u)*1e6
let idd = -i(vdut)*1e6
meas tran idd_a avg idd from=7u to=7.9u
meas tran idd_s avg idd from=0.8u to=0.95u
echo "vf1_itun5 = $&vf1_v"
echo "vf2_itun5 = $&vf2_v"
echo "k_itun5 = $&kfin"
echo "e_minus_ve0_mv_itun5 = $&eerr"
echo "e_settle_us_itun5 = $&e_settle_us"
echo "vf2_settle_us_itun5 = $&vf2_settle_us"
echo "idd_active_ua_itun5 = $&idd_a"
echo "idd_sleep_ua_itun5 = $&idd_s"
alter iit dc = 10u
tran 1n 8u 0 5n
meas tran vf1_v find v(vf1) at=7.9u
meas tran vf2_v find v(vf2) at=7.9u
meas tran e_v find v(e) at=7.9u
meas tran ve0_v find v(ve0) at=7.9u
let eerr = (e_v - ve0_v)*1000
let kfin = exp(-(vf2_v - vf1_v)/0.216)
let ed = abs(v(e) - e_v)
meas tran e_settle_abs when ed=2m cross=last from=1.6u to=7.9u
let e_settle_us = (e_settle_abs - 1.6u)*1e6
let dvf = abs(v(vf2) - vf2_v)
meas tran vf2_settle_abs when dvf=2m cross=last from=1.6u to=7.9u
let vf2_settle_us = (vf2_settle_abs - 1.6u)*1e6
let idd = -i(vdut)*1e6
meas tran idd_a avg idd from=7u to=7.9u
meas tran idd_s avg idd from=0.8u to=0.95u
echo "vf1_itun10 = $&vf1_v"
echo "vf2_itun10 = $&vf2_v"
echo "k_itun10 = $&kfin"
echo "e_minus_ve0_mv_itun10 = $&eerr"
echo "e_settle_us_itun10 = $&e_settle_us"
echo "vf2_settle_us_itun10 = $&vf2_settle_us"
echo "idd_active_ua_itun10 = $&idd_a"
echo "idd_sleep_ua_itun10 = $&idd_s"
alter iit dc = 20u
tran 1n 8u 0 5n
meas tran vf1_v find v(vf1) at=7.9u
meas tran vf2_v find v(vf2) at=7.9u
meas tran e_v find v(e) at=7.9u
meas tran ve0_v find v(ve0) at=7.9u
let eerr = (e_v - ve0_v)*1000
let kfin = exp(-(vf2_v - vf1_v)/0.216)
let ed = abs(v(e) - e_v)
meas tran e_settle_abs when ed=2m cross=last from=1.6u to=7.9u
let e_settle_us = (e_settle_abs - 1.6u)*1e6
let dvf = abs(v(vf2) - vf2_v)
meas tran vf2_settle_abs when dvf=2m cross=last from=1.6u to=7.9u
let vf2_settle_us = (vf2_settle_abs - 1.6u)*1e6
let idd = -i(vdut)*1e6
meas tran idd_a avg idd from=7u to=7.9u
meas tran idd_s avg idd from=0.8u to=0.95u
echo "vf1_itun20 = $&vf1_v"
echo "vf2_itun20 = $&vf2_v"
echo "k_itun20 = $&kfin"
echo "e_minus_ve0_mv_itun20 = $&eerr"
echo "e_settle_us_itun20 = $&e_settle_us"
echo "vf2_settle_us_itun20 = $&vf2_settle_us"
echo "idd_active_ua_itun20 = $&idd_a"
echo "idd_sleep_ua_itun20 = $&idd_s"

* Mirrors with E forced: EB 1:1 from 1.3 us, ITUN copies at TUNE
alter vmode dc = 0
alter rfe = 1m
alter vef dc = 0.9
alter iit dc = 5u
alter vebamp dc = 100
tran 1n 3u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
meas tran ie2 avg vef#branch from=2.5u to=2.95u
meas tran itv avg v(itun) from=2.5u to=2.95u
let itunr = 5u - itv/1e9
let ratio_itun = abs(ie2 - ie1)/itunr
let ratio_err = (ratio_itun/4 - 1)*100
echo "itun_ratio_e900_i5 = $&ratio_itun"
echo "itun_ratio_err_pct_e900_i5 = $&ratio_err"
alter vef dc = 0.9
alter iit dc = 20u
alter vebamp dc = 100
tran 1n 3u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
meas tran ie2 avg vef#branch from=2.5u to=2.95u
meas tran itv avg v(itun) from=2.5u to=2.95u
let itunr = 20u - itv/1e9
let ratio_itun = abs(ie2 - ie1)/itunr
let ratio_err = (ratio_itun/4 - 1)*100
echo "itun_ratio_e900_i20 = $&ratio_itun"
echo "itun_ratio_err_pct_e900_i20 = $&ratio_err"
alter vebamp dc = 15
alter iit dc = 10u
tran 1n 1.6u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
let eb_err = (abs(ie1 - ie0)/15u - 1)*100
echo "eb_ratio_err_pct_e900_i15 = $&eb_err"
alter vebamp dc = 200
alter iit dc = 10u
tran 1n 1.6u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
let eb_err = (abs(ie1 - ie0)/200u - 1)*100
echo "eb_ratio_err_pct_e900_i200 = $&eb_err"
alter vef dc = 1.35
alter iit dc = 5u
alter vebamp dc = 100
tran 1n 3u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
meas tran ie2 avg vef#branch from=2.5u to=2.95u
meas tran itv avg v(itun) from=2.5u to=2.95u
let itunr = 5u - itv/1e9
let ratio_itun = abs(ie2 - ie1)/itunr
let ratio_err = (ratio_itun/4 - 1)*100
echo "itun_ratio_e1350_i5 = $&ratio_itun"
echo "itun_ratio_err_pct_e1350_i5 = $&ratio_err"
alter vef dc = 1.35
alter iit dc = 20u
alter vebamp dc = 100
tran 1n 3u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
meas tran ie2 avg vef#branch from=2.5u to=2.95u
meas tran itv avg v(itun) from=2.5u to=2.95u
let itunr = 20u - itv/1e9
let ratio_itun = abs(ie2 - ie1)/itunr
let ratio_err = (ratio_itun/4 - 1)*100
echo "itun_ratio_e1350_i20 = $&ratio_itun"
echo "itun_ratio_err_pct_e1350_i20 = $&ratio_err"
alter vebamp dc = 15
alter iit dc = 10u
tran 1n 1.6u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
let eb_err = (abs(ie1 - ie0)/15u - 1)*100
echo "eb_ratio_err_pct_e1350_i15 = $&eb_err"
alter vebamp dc = 200
alter iit dc = 10u
tran 1n 1.6u 0 5n
meas tran ie0 avg vef#branch from=1.2u to=1.28u
meas tran ie1 avg vef#branch from=1.45u to=1.58u
let eb_err = (abs(ie1 - ie0)/200u - 1)*100
echo "eb_ratio_err_pct_e1350_i200 = $&eb_err"
alter vebamp dc = 0

* VF2 window, E at the ends of its input range
alter vef dc = 0.92
tran 1n 6u 0 5n
meas tran vf2_end find v(vf2) at=5.9u
echo "vf2_e_low = $&vf2_end"
alter vef dc = 1.35
tran 1n 6u 0 5n
meas tran vf2_end find v(vf2) at=5.9u
echo "vf2_e_high = $&vf2_end"

* Slew between 20 and 80 % of the swing, E held 0.3 V off V_E0
alter vef dc = 0.7
tran 1n 3u 0 5n
meas tran vf1_v find v(vf1) at=1.5u
meas tran vf2_f find v(vf2) at=2.95u
let va = vf1_v + 0.2*(vf2_f - vf1_v)
let vb = vf1_v + 0.8*(vf2_f - vf1_v)
meas tran t1 when v(vf2)=va fall=1 from=1.6u
meas tran t2 when v(vf2)=vb fall=1 from=1.6u
let slew = 0.6*abs(vf2_f - vf1_v)/(t2 - t1)/1e6
echo "ota_slew_fall_v_per_us = $&slew"
alter vef dc = 1.3
tran 1n 3u 0 5n
meas tran vf1_v find v(vf1) at=1.5u
meas tran vf2_f find v(vf2) at=2.95u
let va = vf1_v + 0.2*(vf2_f - vf1_v)
let vb = vf1_v + 0.8*(vf2_f - vf1_v)
meas tran t1 when v(vf2)=va rise=1 from=1.6u
meas tran t2 when v(vf2)=vb rise=1 from=1.6u
let slew = 0.6*abs(vf2_f - vf1_v)/(t2 - t1)/1e6
echo "ota_slew_rise_v_per_us = $&slew"

* OTA DC gain, offset and gm around balance
alter vef dc = 1.0
op
set vf1s = $&v(vf1)
set ve0s = $&v(ve0)
set nbs = $&v(nb)
echo "nb_dc = $nbs"
echo "ve0_dc = $ve0s"
echo "vf1_dc = $vf1s"
dc vef 0.985 1.015 0.0001
let gain = deriv(v(vf2))
meas dc ota_gain max gain
meas dc e_at_vf1 when v(vf2)=$vf1s
let offset_mv = (e_at_vf1 - $ve0s)*1000
echo "ota_dc_gain = $&ota_gain"
echo "ota_offset_mv_at_vf1 = $&offset_mv"
alter vff dc = $vf1s
alter rff = 1m
dc vef 0.985 1.015 0.0005
let gmv = abs(deriv(vff#branch))*1e6
meas dc ota_gm_us max gmv
echo "ota_gm_us = $&ota_gm_us"
.endc
.end
