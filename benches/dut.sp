* The macro with its sequencer as transistors
.include ../circuits/healm_top.sp
XDUT vdd 0 inp inn outp outn vref tunp tunn itun pd clk ready healm_top
