Healm signal core: replica gain against the main pair's at VF2 = VF1
* The core runs on its own bias block. After reset and release, plate A steps by VT = TUNP - TUNN
* across R/4, so (E - EB) / (4 VT) reads the replica's Gm, which the tuning loop takes for the main
* pair's. The main pair's Gm comes from a 100 mV differential step at the inputs.

vdut vdd 0 {vdd}
vrefs vref_src 0 1.0
rref vref_src vref 1k
vtunp tunp 0 0.45
vtunn tunn 0 0.20

* VF1 and VF2 share one level, so K is the auto-zeroed one; they rise from VSS at RESET
vfs vf_src 0 pwl(0 0 0.2u 0 0.21u 0.8)
rvf1 vf_src vf1 1k
rvf2 vf_src vf2 1k

* power-down, then bias on with the resets closed, release at 0.6 us, plate A off TUNN at 1.6 us
* and on TUNP at 1.65 us; every control through 50 Ohm with 1 ns edges
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
venn enn_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
vrst rst_src 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
vrstn rstn_src 0 pwl(0 0 0.6u 0 0.601u {vdd})
vtune tunen_src 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
vplate plate_src 0 pwl(0 0 1.65u 0 1.651u {vdd})
ren en_src en 50
renn enn_src enn 50
rrst rst_src rst 50
rrstn rstn_src rstn 50
rtune tunen_src tunen 50
rplate plate_src plate 50

* inputs at mid-supply through 1 kOhm, +-50 mV from 2.1 us
vinp inp_src 0 pwl(0 {vdd/2} 2.1u {vdd/2} 2.11u {vdd/2+0.05})
vinn inn_src 0 pwl(0 {vdd/2} 2.1u {vdd/2} 2.11u {vdd/2-0.05})
rinp inp_src inp 1k
rinn inn_src inn 1k

* outputs held at VDD/2 and the replica outputs at V_E0 through 50 Ohm, 0.5 pF on each
voutp outp_src 0 {vdd/2}
routp outp outp_src 50
coutp outp 0 0.5p
voutn outn_src 0 {vdd/2}
routn outn outn_src 50
coutn outn 0 0.5p
ve e_src 0 1.0
re e e_src 50
ce e 0 0.5p
veb eb_src 0 1.0
reb eb eb_src 50
ceb eb 0 0.5p

* the bias block is bench circuitry here, from its schematic
.include ../circuits/healm_bias.sp
xbias vdd 0 vref en enn pb nb nc pc vfol ve0 healm_bias
xcore vdd 0 inp inn outp outn tunp tunn e eb vf1 vf2 pb nb nc pc vfol rst rstn tunen plate healm_core

.control
set num_threads=1
save i(voutp) i(voutn) i(ve) i(veb) v(inp) v(inn) v(tunp) v(tunn)
tran 1n 2.5u 0 5n
let iout = i(voutp) - i(voutn)
let irep = i(ve) - i(veb)
let vin = v(inp) - v(inn)
let vt = v(tunp) - v(tunn)
meas tran irep_a avg irep from=1.4u to=1.6u
meas tran irep_b avg irep from=1.9u to=2.1u
meas tran iout_a avg iout from=1.9u to=2.1u
meas tran iout_b avg iout from=2.3u to=2.5u
meas tran vin_a avg vin from=1.9u to=2.1u
meas tran vin_b avg vin from=2.3u to=2.5u
meas tran vt_step avg vt from=1.9u to=2.1u
let gm_main_us = 1e6 * (iout_b - iout_a) / (vin_b - vin_a)
let gm_replica_us = 1e6 * (irep_b - irep_a) / (4 * vt_step)
let match_pct = 100 * (gm_replica_us / gm_main_us - 1)
print gm_main_us gm_replica_us match_pct
.endc
.end
