* The macro with its sequencer co-simulated: the logic and the clock in Icarus, the output
* stages that drive its pins as transistors (make cosim). The logic's clock has the period and
* phase of dut.sp's VCLK with tclk and clk_pulses at 0; the CLK pin is held low.
.include ../build/healm_top_cosim.sp
XDUT vdd 0 inp inn outp outn vref tunp tunn itun pd clk ready healm_top_cosim
VCLK clk_src 0 0
