* Healm tuning loop: node E, ITUN and replica B mirrors, integrating OTA onto CH
.subckt healm_tune VDD VSS E EB ITUN VE0 VF1 VF2 NB PB BIAS_EN BIAS_EN_N TUNE TUNE_N

* R_E, seven resistor units
xre1 E re1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xre2 re1 re2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xre3 re2 re3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xre4 re3 re4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xre5 re4 re5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xre6 re5 re6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xre7 re6 VE0 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6

* Local cascode gates, IB/10 into narrow diodes
xmtp nct PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn nct nct VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmbp ncb PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn ncb ncb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ITUN cascoded diode and its four copies, W/L = 8 for 5 to 20 uA. Every one of them lands
* straight in the comparison with 2 K iR, and at 5 uA and ss_cold they sit in weak inversion,
* so each has 128 um2 of gate: at 8 um2 the four copies against the diode put 4 % sigma on Gm.
xmi0c ITUN nct mi0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi0 mi0 ITUN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Four ITUN copies sinking from E. Their gates stay on ITUN and TUNE switches their cascode
* gates, which are small, so the 4.4 pF of copy gates never has to be charged from ITUN.
xmi1 mi1 ITUN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmi1c E nctg mi1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2 mi2 ITUN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmi2c E nctg mi2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi3 mi3 ITUN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmi3c E nctg mi3 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi4 mi4 ITUN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmi4c E nctg mi4 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsin nctg TUNE nct VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip nctg TUNE_N nct VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsio nctg TUNE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica B cascoded diode and its 1:1 copy, 320 um2 each since their mismatch lands at E
xmb0c EB ncb mb0 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb0 mb0 EB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xmb1 mb1 EB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xmb1c E ncb mb1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OTA, E up drives VF2 up
* Its offset over R_E is a Gm error of Vos / (R_E 4 ITUN), 0.3 % a millivolt at 5 uA. One shared
* tail keeps tail mismatch out of the offset, which split tails with source degeneration
* let in at 25 mV. The undegenerated pair's larger gm is taken up by 6 pF on CH.
xmo1 od E st VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 VF2 VE0 st VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmot1 st NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmot2 st NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmol1 od od VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmol2 VF2 od VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xch VF2 VSS sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8

* VF1, eight dummies of the load at one side's current
* One dummy took 1.8 us to pull the 4 pF of CH and the VF1 plates down from the SLEEP level,
* well past RELEASE. Eight still slewed down at 1 V/us at RELEASE at ss_cold, and every
* floating gate then lagged its reset switch by a mismatch-dependent millivolt or more.
* So VF1 and VF2 now sit at VSS in SLEEP, with the dummies' supply switched off, and at RESET
* the dummies pull them up with a large overdrive, the fast direction. At ss_cold VF1 still
* rose at about 0.2 V/us at RELEASE in one debug run, against 1 V/us falling before.
xmvsw vf1s BIAS_EN_N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmvd1 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvd2 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvd3 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvd4 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvd5 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvd6 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvd7 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvd8 VF1 VF1 vf1s VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmvs1 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs2 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs3 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs4 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs5 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs6 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs7 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvs8 VF1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CH reset to VF1 until TUNE
xsrn VF2 TUNE_N VF1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp VF2 TUNE VF1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLEEP pulls on the local cascode gates
* ITUN is sunk to VSS in SLEEP, or the pin would climb to a forward-biased junction above VDD.
xsit ITUN BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsct nct BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xscb ncb BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf1 VF1 BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2 VF2 BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
