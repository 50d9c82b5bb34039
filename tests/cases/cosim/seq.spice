* Sequencer cut down to a gated flop on one pin and its inverter on the other

.subckt healm_seq VDD VSS CLK PD Q Q_N
Xu1 PD VSS VSS VDD VDD n1 sky130_fd_sc_hd__clkinv_1
Xu2 n1 Q VSS VSS VDD VDD n2 sky130_fd_sc_hd__nand2_1
Xgate CLK n1 VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_1
Xflop gclk n2 n1 VSS VSS VDD VDD Q
+ sky130_fd_sc_hd__dfrtp_1
Xinv Q VSS VSS VDD VDD Q_N sky130_fd_sc_hd__clkinv_1
.ends healm_seq

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1 D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
