* Healm model block run: the tuning loop's settling and balance with the core's replica law
* The replica is a stand-in here: its two output currents follow the K law of the law run,
*   I(dv) = exp(c0 + c1 dv + c2 dv^2 + c3 dv^3), dv = VF2 - VF1,
* with A and B equal at their mean until PLATE. cvf2 is the VF2 load that the law run
* measured on the core. The deck sets itun and the law's coefficients.
.param tbias=0.1u ttune=0.7u tplate=0.75u

* supply and references
VDD vdd 0 {vdd}
VREF vref_src 0 1.0
RREF vref_src vref 1k
IITUN 0 itun {itun}
RITUN itun 0 1G

* sequencer levels, 1 ns edges through 100 Ohm
VEN en_src 0 pwl(0 0 {tbias} 0 {tbias+1n} {vdd})
REN en_src bias_en 100
VENN enn_src 0 pwl(0 {vdd} {tbias} {vdd} {tbias+1n} 0)
RENN enn_src bias_en_n 100
VTUN tune_src 0 pwl(0 0 {ttune} 0 {ttune+1n} {vdd})
RTUN tune_src tune 100
VTUNN tunen_src 0 pwl(0 {vdd} {ttune} {vdd} {ttune+1n} 0)
RTUNN tunen_src tune_n 100
VPL plate 0 pwl(0 0 {tplate} 0 {tplate+1n} 1)

XBIAS vdd 0 vref bias_en bias_en_n pb nb nc pc vfol ve0 healm_bias
XTUNE vdd 0 e eb itun ve0 vf1 vf2 nb pb bias_en bias_en_n tune tune_n healm_tune
CVF2 vf2 0 {cvf2}

* replica stand-in, on only with the bias
.func ia(x) {exp(a0 + a1*x + a2*x*x + a3*x*x*x)}
.func ib(x) {exp(b0 + b1*x + b2*x*x + b3*x*x*x)}
BRA vdd e i = v(bias_en)/{vdd} * (v(plate)*ia(v(vf2)-v(vf1)) + (1-v(plate))*0.5*(ia(v(vf2)-v(vf1))+ib(v(vf2)-v(vf1))))
BRB vdd eb i = v(bias_en)/{vdd} * (v(plate)*ib(v(vf2)-v(vf1)) + (1-v(plate))*0.5*(ia(v(vf2)-v(vf1))+ib(v(vf2)-v(vf1))))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vf1) v(vf2) v(e) v(ve0) v(eb)
tran 1n 4.0u 0 5n
let dv = v(vf2) - v(vf1)
let e_offset = v(e) - v(ve0)
wrdata tune.dat dv e_offset v(vf1) v(eb)
.endc
