* Healm signal core: main conveyor pair, replica pair, output sinks
.subckt healm_core VDD VSS INP INN OUTP OUTN TUNP TUNN E EB VF1 VF2 PB NB NC PC VFOL RST RST_N TUNE_N PLATE

* main pair
XCP VDD VSS INP OUTP XP VF1 VF2 PB NB NC PC VFOL RST RST_N healm_conveyor
XCN VDD VSS INN OUTN XN VF1 VF2 PB NB NC PC VFOL RST RST_N healm_conveyor

* R, eight units with centre tap CT
XR1 XP R1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR4 R3 CT VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR5 CT R5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XR8 R7 XN VSS sky130_fd_pr__res_high_po w=1.41 l=9.6

* replica pair, same conveyors, R/4 between XA and XB
XCA VDD VSS PLA E XA VF1 VF2 PB NB NC PC VFOL RST RST_N healm_conveyor
XCB VDD VSS PLB EB XB VF1 VF2 PB NB NC PC VFOL RST RST_N healm_conveyor
XRA XA RM VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
XRB RM XB VSS sky130_fd_pr__res_high_po w=1.41 l=9.6

* replica plates; B mirrors A's switches so both plates see the same loading
XPAN PLA TUNE_N TUNN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAP PLA PLATE TUNP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBN PLB VDD TUNN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBP PLB VSS TUNP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sink reference: a fifth conveyor with its input on VSS and its X open
* Its MO carries what each main MO carries at zero input, release charge and wiring couplings
* included, because it is the same cell. A unit FG mirror in its place left up to 5 uA per output
* at 80 uS in the extracted core, since its floating gates had other couplings than MO's.
XCQ VDD VSS VSS DK XQ VF1 VF2 PB NB NC PC VFOL RST RST_N healm_conveyor

* sink current into a cascoded diode, copied to both outputs through cascodes
XKD SK DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKDC DK NC SK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKP SP DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKPC OUTP NC SP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKN SN DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKNC OUTN NC SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends healm_core
