module healm_seq(CLK, PD, Q);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  output Q;
  wire Q;
  wire n1;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(CLK),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_2 _2_ (
    .A(n1),
    .B(n2),
    .Y(n3)
  );
  sky130_fd_sc_hd__clkinv_1 _3_ (
    .A(n3),
    .Y(n4)
  );
  sky130_fd_sc_hd__dfrtp_1 \flop  (
    .CLK(CLK),
    .D(n4),
    .Q(Q),
    .RESET_B(PD)
  );
endmodule
