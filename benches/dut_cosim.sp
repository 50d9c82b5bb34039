* The macro with its sequencer co-simulated: the logic in Icarus, the cells that drive its
* pins as transistors (make cosim)
.include ../build/healm_top_cosim.sp
XDUT vdd 0 inp inn outp outn vref tunp tunn itun pd clk ready healm_top_cosim
