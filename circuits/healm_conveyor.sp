* Healm current conveyor: FG follower, flipped-voltage-follower loop, FG pfet mirror with auto-zero reset
.subckt healm_conveyor VDD VSS IN OUT X VF1 VF2 PB NB NC PC VFOL RST RST_N

* input attenuator, 0.476 at the gate; the follower's body effect takes it to a = 0.4 at X
XC1 IN G sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XC2 G VSS sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.5

* follower; its VGS mismatch between replica A and B adds straight to a VT,
* so 72 um2 of gate keeps it near 0.8 % of a VT
XM1 D1 G X VSS sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* follower cascode, gate on VDD, bulk on its source in a p-well of its own inside deep n-well
* Node D swings four times more per gate volt in the replica than in the main pair, and
* through M1's gate-drain capacitance and DIBL that set the replica's attenuation 1.2 % (tt)
* to 1.8 % (ff_hot) below the main pair's. The cascode holds M1's drain still. Its body tie
* lifts M1's drain to 0.91 V at ss_cold, which keeps M1 saturated at the highest gate.
XM1C D VDD D1 D1 sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* node-D source, IB, a copy of the bias block's PB diode at the same W and L
* Its output conductance lets the follower current follow node D by 2 % of iR at ff_hot, four
* times more per gate volt in the replica than in the main pair. At W = 80 um, L = 2 um that
* fell by half, but the PB line grew four times heavier and the bias no longer settled before
* RELEASE at ff, 1.62 V, 125 C (notes on the systematic Gm error and on the bias start-up).
XPD D PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* X sink, 2 IB, wide-swing cascode, two copies of the bias block's NB device
XNS1 SX NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNS2 SX NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNC1 X NC SX VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNC2 X NC SX VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror input MI, eight units in moderate inversion at IB, so MO needs little VSD at 2.4 x 70 uA
* MI is cascoded like MO: X swings by iR R/2 in the main pair but iR R/8 in the replica,
* and through MI's drain conductance and overlap that swing would set K apart by several percent
XMI1 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI2 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI3 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI4 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI5 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI6 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI7 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI8 MID FGI VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIC X PC MID VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
XCDI D FGI sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XCFI VF1 FGI sky130_fd_pr__cap_mim_m3_1 w=18.71 l=18.71

* mirror output MO, same units as MI
XMO1 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO2 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO3 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO4 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO5 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO6 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO7 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO8 MD FGO VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCDO D FGO sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XCFO VF2 FGO sky130_fd_pr__cap_mim_m3_1 w=18.71 l=18.71

* output cascode, wide so its VSG grows little up to 170 uA
XMC OUT PCG MD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* follower FG reset to VFOL; transmission gate because VFOL sits near 1.1 V
* At ss_cold both halves are barely on at 1.1 V, and W = 1 um left the gate 0.11 V short
* of VFOL after the 0.4 us of RESET, so the pfet is four times wider.
* Their drains are the only junctions on the floating gate. At 125 C the pfet's leaked
* 33 pA in from its n-well and the nfet's 12 pA out, so the gate rose 22 mV/ms; at
* W = 2.9 um the nfet's drain leaks what the pfet's does (notes on follower-gate drift).
XSGN G RST VFOL VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XSGP G RST_N VFOL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset source follower closes the loop from D onto the MI gate
* wide and starved, so node D sits as little as possible above the MI gate at ff_hot
* Its bulk is its source, in a p-well of its own inside deep n-well: with body effect node D
* sat 0.56 V above the MI gate at ff_hot and the node-D source had 0.29 V left.
XRF VDD D RSF RSF sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Its bias sits on NB and is switched in its drain, so it is at full current from the start
* of RESET (a switched gate charged too slowly through a barely-on gate switch at ss_cold).
* The bias is the follower's only pull-down on the MI gate: VF1 rising at RESET pushes that
* gate up 0.2 V, and at W = 1 um (1.5 uA at ss_cold) it was still 0.2 V high at RELEASE.
* At W = 4 um the conveyors release in balance; VDD - node D at ff_hot read 0.41 V after it
* (headroom bench), against 0.39 V before.
XRFS RSF RST RFD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFB RFD NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MI and MO reset switches, W = 1 um: with VF1 and D still settling at RELEASE a drag current
* of about 0.2 uA crosses each switch, and at 0.42 um the lag differed by 0.7 mV between
* conveyors, a few percent of K with MO in weak inversion at ss_cold
XSI FGI RST RSF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MO diode-connected at a reset sink of IB, cascode off
XSO FGO RST MD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the reset sink sets MO's current at release, and A against B lands at E, so it is large
* Its gate is NB itself and the reset switch is in its drain. Through a gate switch its 2.7 pF
* gate was still 5 to 20 mV short of NB at release at ss_cold, a different amount in each
* conveyor, and with MO in weak inversion that spread K over 30 %.
XRSS MD RST RSD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS RSD NB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascode gate: PC when active, VDD in reset
XPCN PCG RST_N PC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCP PCG RST PC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCH PCG RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* conveyor loop compensation on node D; 20 mV steps rang 10 % over at ss_cold without it
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.ends healm_conveyor
