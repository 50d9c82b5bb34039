# Co-simulated sequencer: three traps before it matched

The analog benches run the sequencer's gate netlist in Icarus through ngspice's d_cosim, with
the kit cells that drive its pins (and their clock gate) kept as transistors
(scripts/seq_cosim.py, make cosim). The first versions failed in three ways.

## Outputs never moved

Cause: the wrapper module drove its outputs with `assign`. d_cosim's Icarus shim passes on
value changes of output regs only, so the bridged nets sat at their initial level while
$display inside Icarus showed the logic stepping through its states.

Fix: each output is a `reg`, set by an `always` block on the internal net it copies.

## The logic went to X on the first clock edges after PD fell

Cause: the adc_bridge on CLK had in_low 0.72 V and in_high 1.08 V, so every edge passed
through X for about 0.2 ns. A 0 to X to 1 input is two edges to the kit's flop models, and
the flops clocked X into the counter.

Fix: in_low and in_high both at VDD/2, a comparator, so CLK and PD are never X.

## A vector output mapped in reverse

Cause: with `output reg [6:0] bridge` the first node of the instance's output list took bit 6,
not bit 0, so the flops' resets and data inputs were swapped.

Fix: one scalar output a net, named after the SPICE net, in the order of the instance's list.

## Time steps

With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole
circuit. The func deck at tt then took 5034 time points against 2891 with trtol kept at 7
(`set xtrtol=7` in signoff's ngspice init), with the same Gm to 0.0001 uS and the same READY
to 0.01 ns. The transistor sequencer's run of the same deck took 3607 time points at trtol 7,
and each point cost twice as much, so the co-simulated func deck runs in about 40 % of the
time. What is left is the clock: every edge switches the clock gate and the BIAS_EN flop,
which stay transistors, and costs about 40 time points of the whole circuit.
