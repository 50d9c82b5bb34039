* Healm model block run: output pole, third-order term and floating-gate drift of the core
* The deck that includes this file sets dv20, dv40 and dv80, the VF2 - VF1 steps that give
* 20, 40 and 80 uS on the K law. From 1.0 us: a 20 mV step at dv80 (1.2 us), then at dv20,
* dv40 and dv80 a slow ramp over the whole 1.0 V differential input range, then 1 us at
* dv40 with the input at rest for the floating gates' drift.
.include core_block.sp

VDV dv 0 pwl(0 0 1.0u 0 1.001u {dv80} 1.45u {dv80} 1.451u {dv20} 2.15u {dv20} 2.151u {dv40}
+ 2.85u {dv40} 2.851u {dv80} 3.55u {dv80} 3.551u {dv40} 4.55u {dv40})
BVF2 vf2_src 0 V = v(vf1) + v(dv)
VVD vd 0 pwl(0 0 1.2u 0 1.20005u 0.02 1.45u 0.02 1.451u -0.5 1.55u -0.5 2.15u 0.5
+ 2.151u -0.5 2.25u -0.5 2.85u 0.5 2.851u -0.5 2.95u -0.5 3.55u 0.5 3.551u 0 4.55u 0)
BINP inp_src 0 V = {vdd/2} + v(vd)/2
BINN inn_src 0 V = {vdd/2} - v(vd)/2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(dv) v(inp) v(inn) i(voutp) i(voutn)
+ v(xcore.xcp_fgo) v(xcore.xcp_fgi) v(xcore.xca_fgo) v(xcore.xca_fgi)
tran 1n 4.55u 0 5n
let vin = v(inp) - v(inn)
let iout = i(voutp) - i(voutn)
let fg_main = v(xcore.xcp_fgo) - v(xcore.xcp_fgi)
let fg_rep = v(xcore.xca_fgo) - v(xcore.xca_fgi)
wrdata shape.dat v(dv) vin iout fg_main fg_rep
.endc
