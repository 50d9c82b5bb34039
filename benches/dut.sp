* The macro with its sequencer as transistors, and the 10 MHz bench clock with real edges
.include ../circuits/healm_top.sp
XDUT vdd 0 inp inn outp outn vref tunp tunn itun pd clk ready healm_top
VCLK clk_src 0 pulse(0 {vdd} {tclk+25n} 1n 1n 49n 100n {clk_pulses})
