# Co-simulated sequencer: the traps met before it matched

The analog benches run the sequencer's gate netlist in Icarus through ngspice's d_cosim
(scripts/seq_cosim.py, make cosim). In its first form the kit cells that drove its pins, and
their clock gate, stayed transistors and saw the bench's analog clock; in its second form
(below, "The clock inside the logic") only the output stages that drive the pins stay
transistors. The first versions failed in three ways.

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

## The clock inside the logic

Cause of the remaining cost: the five flops that drive the pins and the clock gate stayed
transistors and saw every edge of CLK, after READY too, each edge costing about 40 time
points of the whole circuit.

Change: every flop and the clock gate run in Icarus with the rest of the logic. Each pin
that a flop drives is driven by the kit inverter whose devices are the flop's output stage
(sky130_fd_sc_hd__inv_1 for dfrtp_1 and dfrtn_1: 0.65 um n, 1.0 um p), its input bridged
from the flop's Q, inverted as inside the flop; the four clkinv_1 cells that make the
complements stay as they are. The logic makes the clock, with the bench clock's period; the
CLK pin is left unconnected and the bench's CLK source held at 0 V (benches/dut_cosim.sp).

Three traps on the way:

- A dac_bridge sits at out_low at the operating point whatever out_undef says. The bridge
  into each output stage therefore has out_low at VDD and out_high at 0 V, so that the
  operating point is every flop in reset, as it is with PD high.
- With the clock inside the logic, every output is made by the logic on its own, between two
  analog time points. The first run stopped with "time reversal in Icarus Shim VPI" at 925
  ns and 976 ns, reltol 1e-4. d_cosim hands an output made in the past of the current
  analog step back by truncating the step to just after it, and when ngspice then cuts the
  step further, it asks the logic for a time that the logic has already passed. d_cosim
  hands an output on without truncating when it was made no more than d_cosim's `delay`
  before the end of the step. Fix: `delay=5n`, with every co-simulated deck's largest step
  at 5 ns (the drift deck's went from 20 ns to 5 ns), and the logic's clock 5 ns ahead of the
  bench clock, so that the pins still switch when the transistor sequencer's would. A test
  of `make test` reads each co-simulated deck's largest step.
- ngspice lowercases the strings of XSPICE models, so sim_args named the compiled logic by a
  path that does not exist when the checkout's path holds capitals. vvp then printed
  "Unable to open input file", d_cosim only warned of mismatched port counts, the outputs sat
  at their initial levels, and once ngspice hung asleep on a lock. Fix: the netlist names the
  logic by a path without capitals (the build folder's own, or a link to it under /tmp named
  by a hash of the checkout's path, made by `make cosim`); seq_cosim.py refuses a path with
  capitals, and `make test` runs a co-simulated deck from a checkout folder named with
  capitals. Each co-simulated bench has a `minutes` bound, so a run that hangs fails.

Run at tt on this machine, func deck, schematic, one thread (`signoff sim ... func --corner
tt -j 1`): the first form took 24.0 s of user time, 2081 accepted and 354 rejected time
points, Gm 40.2502 uS, READY 2.02586 us after PD; the second form 9.8 s, 1550 and 357, Gm
40.2519 uS (+0.004 %), READY 2.02652 us (+0.7 ns). Between events the deck now steps at its
5 ns limit: 20 time points a clock period after READY against 38.
