* Healm model block run: the core's K law at ten VF2 levels with the loop open
* From 1.0 us, VF2 = VF1 + dv with dv from -0.30 V to +0.24 V in 60 mV steps of 0.25 us.
* Each level holds +0.1 V differential input for its first half and -0.1 V for the second.
.include core_block.sp

VDV dv 0 pwl(0 0 1.0u 0 1.001u -0.30 1.25u -0.30 1.251u -0.24 1.5u -0.24 1.501u -0.18
+ 1.75u -0.18 1.751u -0.12 2.0u -0.12 2.001u -0.06 2.25u -0.06 2.251u 0 2.5u 0 2.501u 0.06
+ 2.75u 0.06 2.751u 0.12 3.0u 0.12 3.001u 0.18 3.25u 0.18 3.251u 0.24 3.5u 0.24)
BVF2 vf2_src 0 V = v(vf1) + v(dv)
VSQ sq 0 pulse(1 -1 1.125u 1n 1n 124n 250n)
BINP inp_src 0 V = {vdd/2} + (time > 1.0u ? 0.05*v(sq) : 0)
BINN inn_src 0 V = {vdd/2} - (time > 1.0u ? 0.05*v(sq) : 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(dv) v(inp) v(inn) i(voutp) i(voutn) i(ve) i(veb) v(vf2) v(vf1) i(vivf2)
+ v(xcore.xcp_fgo) v(xcore.xcp_fgi) v(xcore.xca_fgo) v(xcore.xca_fgi)
tran 1n 3.5u 0 5n
let vin = v(inp) - v(inn)
let iout = i(voutp) - i(voutn)
let ia = i(ve)
let ib = i(veb)
let ivf2 = i(vivf2)
let fg_main = v(xcore.xcp_fgo) - v(xcore.xcp_fgi)
let fg_rep = v(xcore.xca_fgo) - v(xcore.xca_fgi)
wrdata law.dat v(dv) vin iout ia ib ivf2 fg_main fg_rep
.endc
