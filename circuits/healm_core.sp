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

* K IB reference: a unit FG mirror on VF1 and VF2, auto-zeroed like the conveyors
XUI1 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUI2 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUI3 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUI4 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUI5 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUI6 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUI7 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUI8 DU FGU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCDU DU FGU sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XCFU VF1 FGU sky130_fd_pr__cap_mim_m3_1 w=18.71 l=18.71
XUO1 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUO2 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUO3 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUO4 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUO5 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUO6 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUO7 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUO8 DK FGK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCDK DU FGK sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XCFK VF2 FGK sky130_fd_pr__cap_mim_m3_1 w=18.71 l=18.71
XSU FGU RST DU VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSK FGK RST DU VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DU sink, IB
XUS SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XUC DU NC SU VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* K IB into a cascoded diode, copied to both outputs through cascodes
XKD SK DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKDC DK NC SK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKP SP DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKPC OUTP NC SP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKN SN DK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKNC OUTN NC SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends healm_core
