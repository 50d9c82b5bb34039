* Sequencer cut down to four instances, one of them split over two lines

.subckt healm_seq VDD VSS CLK PD Q
Xu1 CLK VSS VSS VDD VDD n1 sky130_fd_sc_hd__clkinv_1
Xu2 n1 n2 VSS VSS VDD VDD
+ n3 sky130_fd_sc_hd__nand2_1
Xu3 n3 VSS VSS VDD VDD n4 sky130_fd_sc_hd__clkinv_1
Xflop CLK n4 PD VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_1
.ends healm_seq

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12e+06u l=150000u
.ends
