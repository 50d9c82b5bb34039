* Healm signal core: main conveyor pair, replica pair, output sinks
.subckt healm_core VDD VSS INP INN OUTP OUTN TUNP TUNN E EB VF1 VF2 PB NB NC PC VFOL RST RST_N TUNE_N PLATE
+ ZERO ZERO_N ISO_N

* main pair
XCP VDD VSS INP OUTP XP VF1 VF2 PB NB NC PC VFOL RST RST_N ZERO ZERO_N healm_conveyor
XCN VDD VSS INN OUTN XN VF1 VF2 PB NB NC PC VFOL RST RST_N ZERO ZERO_N healm_conveyor

* R, eight units with a switch at the centre
XR1 XP R1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR4 R3 CTP VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR5 CTN R5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR8 R7 XN VSS sky130_fd_pr__res_high_po w=1.41 l=9.6

* replica pair, same conveyors, R/4 between XA and XB
XCA VDD VSS PLA E XA VF1 VF2 PB NB NC PC VFOL RST RST_N RST RST_N healm_conveyor
XCB VDD VSS PLB EB XB VF1 VF2 PB NB NC PC VFOL RST RST_N RST RST_N healm_conveyor
XRA XA RMA VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XRB RMB XB VSS sky130_fd_pr__res_high_po w=1.41 l=9.6

* centre switches, open while a refresh resets MI, so each conveyor carries IB whatever the input
* The replica's switch is four of the main one's 5 um fingers, so it adds to R/4 a quarter of
* what the main switch adds to R. With W = 10 um the whole circuit's Gm moved +0.14 % at ss_cold,
* because plate A's step lifts the middle of R/4 by 45 mV and the replica's switch loses VGS;
* with 40 um their gate capacitance moved it -0.10 %. At 20 um it stays within 0.03 % of the
* circuit without switches at every corner (extracted core, func bench).
XSWM CTP ISO_N CTN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSWR RMA ISO_N RMB VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* replica plates; B mirrors A's switches so both plates see the same loading
XPAN PLA TUNE_N TUNN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAP PLA PLATE TUNP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBN PLB VDD TUNN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBP PLB VSS TUNP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sink reference: a fifth conveyor with its input on VSS and its X open
* Its MO carries what each main MO carries at zero input, release charge and wiring couplings
* included, because it is the same cell. A unit FG mirror in its place left up to 5 uA per output
* at 80 uS in the extracted core, since its floating gates had other couplings than MO's.
XCQ VDD VSS VSS DK XQ VF1 VF2 PB NB NC PC VFOL RST RST_N RST RST_N healm_conveyor

* sink current into a cascoded diode, copied to both outputs through cascodes
XKD SK DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKDC DK NC SK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKP SP DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKPC OUTP NC SP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKN SN DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKNC OUTN NC SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends healm_core
