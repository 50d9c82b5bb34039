module healm_seq(CLK, PD, Q, Q_N);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  output Q;
  wire Q;
  output Q_N;
  wire Q_N;
  wire _01_;
  wire _02_;
  wire \gate.gclk ;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(PD),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(_01_),
    .B(Q),
    .Y(_02_)
  );
  sky130_fd_sc_hd__dlclkp_1 \gate.cell  (
    .CLK(CLK),
    .GATE(_01_),
    .GCLK(\gate.gclk )
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(\gate.gclk ),
    .D(_02_),
    .Q(Q),
    .RESET_B(_01_)
  );
  sky130_fd_sc_hd__clkinv_1 _4_ (
    .A(Q),
    .Y(Q_N)
  );
endmodule
