* Healm model block run: output pole, third-order term and floating-gate drift of the core
* The deck that includes this file sets dv20, dv40 and dv80, the VF2 - VF1 steps that give
* 20, 40 and 80 uS on the K law. From 1.0 us: a 20 mV step at dv80 (1.2 us), then at dv20,
* dv40 and dv80 one and a half cycles of a 1 MHz sine over the whole 1.0 V differential
* input range, then 1 us at dv40 with the input at rest for the floating gates' drift.
* The sines start and end at zero, because a 1 V jump into a slow ramp left a settling tail
* that a fit reads as a third-order term.
.include core_block.sp

VDV dv 0 pwl(0 0 1.0u 0 1.001u {dv80} 1.45u {dv80} 1.451u {dv20} 3.1u {dv20} 3.101u {dv40}
+ 4.75u {dv40} 4.751u {dv80} 6.4u {dv80} 6.401u {dv40} 7.4u {dv40})
BVF2 vf2_src 0 V = v(vf1) + v(dv)
VSTEP vstep 0 pwl(0 0 1.2u 0 1.20005u 0.02 1.45u 0.02 1.46u 0)
BVD vd 0 V = v(vstep) + 0.5*sin(6.283185307e6*(time-1.6u))*((time>1.6u && time<3.1u) ? 1 : 0)
+ + 0.5*sin(6.283185307e6*(time-3.25u))*((time>3.25u && time<4.75u) ? 1 : 0)
+ + 0.5*sin(6.283185307e6*(time-4.9u))*((time>4.9u && time<6.4u) ? 1 : 0)
BINP inp_src 0 V = {vdd/2} + v(vd)/2
BINN inn_src 0 V = {vdd/2} - v(vd)/2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(dv) v(inp) v(inn) i(voutp) i(voutn)
+ v(xcore.xcp_fgo) v(xcore.xcp_fgi) v(xcore.xca_fgo) v(xcore.xca_fgi)
tran 1n 7.4u 0 2n
let vin = v(inp) - v(inn)
let iout = i(voutp) - i(voutn)
let fg_main = v(xcore.xcp_fgo) - v(xcore.xcp_fgi)
let fg_rep = v(xcore.xca_fgo) - v(xcore.xca_fgi)
wrdata shape.dat v(dv) vin iout fg_main fg_rep
.endc
