* Healm core and bias with the sequencer's levels from sources, for the model's block runs
* The deck that includes this file sets vf1_level and eb_level (tuning block run) and drives
* vf2_src, inp_src and inn_src.
.param tbias=0.1u trel=0.6u ttune=0.7u tplate=0.75u

* supply and references
VDD vdd 0 {vdd}
VREF vref_src 0 1.0
RREF vref_src vref 1k
VTUNP tunp 0 0.45
VTUNN tunn 0 0.20

* sequencer levels, 1 ns edges through 100 Ohm
VEN en_src 0 pwl(0 0 {tbias} 0 {tbias+1n} {vdd})
REN en_src bias_en 100
VENN enn_src 0 pwl(0 {vdd} {tbias} {vdd} {tbias+1n} 0)
RENN enn_src bias_en_n 100
VRST rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
RRST rst_src rst 100
VRSTN rstn_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
RRSTN rstn_src rst_n 100
VTUNE tunen_src 0 pwl(0 {vdd} {ttune} {vdd} {ttune+1n} 0)
RTUNE tunen_src tune_n 100
VPLATE plate_src 0 pwl(0 0 {tplate} 0 {tplate+1n} {vdd})
RPLATE plate_src plate 100

XBIAS vdd 0 vref bias_en bias_en_n pb nb nc pc vfol ve0 healm_bias
XCORE vdd 0 inp inn outp outn tunp tunn e eb vf1 vf2 pb nb nc pc vfol rst rst_n tune_n plate healm_core

* VF1 at the tuning block's level, VF2 from the deck, both through 100 Ohm
VVF1 vf1_src 0 {vf1_level}
RVF1 vf1_src vf1 100
RVF2 vf2_src vf2_meas 100
VIVF2 vf2_meas vf2 0

* replica outputs held where the closed loop holds them: E at VE0, EB at the 1:1 mirror's level
BE e_src 0 V = v(ve0)
VE e_src e_meas 0
RE e_meas e 10
VEB eb_src 0 {eb_level}
REB eb_src eb 10

* inputs through 1 kOhm, outputs held at VDD/2 through 50 Ohm with 0.5 pF each
RINP inp_src inp 1k
RINN inn_src inn 1k
VOUTP outp_src 0 {vdd/2}
ROUTP outp outp_src 50
COUTP outp 0 0.5p
VOUTN outn_src 0 {vdd/2}
ROUTN outn outn_src 50
COUTN outn 0 0.5p
