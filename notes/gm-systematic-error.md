# Main pair above ITUN / VT at every corner

Whole circuit on the schematic, no mismatch, ITUN 10 uA. Gm came out 3.1 % above ITUN / VT
at tt, 2.0 % at ss_cold and 7.2 % at ff_hot (7.5 % at 20 uS), growing with temperature. The
open-loop VF2 sweep had already shown the replica's reading of the mirror gain within 0.2 %
of the main pair's at K near 1, so the error had to sit before the mirrors.

A diagnostic deck (the gm bench with device currents saved, run with --schematic) split the
ratio of the main pair's Gm to the replica's into four factors. Each is the main pair's
figure over the replica's: the follower gate step over the input step, X over the gate,
MI's current over the resistor current, and the mirror ratio MO over MI.

| Corner | Gate | X over gate | MI over resistor | Mirror | Product |
|---|---|---|---|---|---|
| tt | +1.18 % | +0.47 % | +1.30 % | +0.08 % | +3.1 % |
| ss_cold | +0.80 % | +0.25 % | +0.82 % | +0.04 % | +1.9 % |
| ff_hot | +1.79 % | +1.09 % | +3.95 % | +0.09 % | +7.1 % |

Cause: every term is a current or a charge that follows node D or X, and both move four
times more per gate volt in the replica (R/4 between its X nodes) than in the main pair (R).

- Gate. M1's gate-drain capacitance is a Miller load on the follower gate. Node D moves
  against the gate by 0.28 times the gate step in the main pair and 1.14 times in the replica.
- X over gate. M1 carries the node-D source's current, which follows D through the source's
  output conductance, so M1's VGS moves with the signal. DIBL from D adds to it.
- MI over resistor. The X sink's conductance adds g X to MI's current. At X = 0.39 V its
  cascode had 0.14 V across it at ff_hot and the sink's output resistance was 215 kOhm, so
  g R / 2 was 4.2 % in the main pair and 0.5 % in the replica.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | As built | +3.1 % | +2.0 % | +7.2 % |
| 1 | Cascode on M1's drain, gate on VDD | +1.5 % | +0.9 % | +5.1 % |
| 2 | Cascode bulk on its own source (deep n-well), X raised from 0.39 V to about 0.48 V (follower replica on 0.5 R) | +0.93 % | +0.59 % | +2.36 % |
| 3 | Node-D source, PB diode, VREF copy and follower replica source at W = 80 um, L = 2 um | +0.55 % | +0.39 % | +1.73 % |

Figures are Gm against 40 uS at ITUN 10 uA, schematic, no mismatch, from the diagnostic deck.
With attempt 1 alone the gate term fell to 0 at tt and 0.18 % at ff_hot. Raising X was
held back by M1's saturation at ss_cold: with the cascode gate on VDD and its bulk on VSS,
M1's drain sat at 0.77 V there, and the highest follower gate (1.5 V with a full swing and a
0.1 V common-mode step) would have taken M1 to the edge of triode. The body tie lifts the
drain to 0.91 V.

Attempt 3 was taken back. The longer node-D sources made the PB line four times heavier, and
at ff, 1.62 V, 125 C with R high the bias loop then overshot at wake-up and had not settled
at RELEASE (notes on the bias start-up overshoot). The core keeps attempt 2, with +0.93 % at
tt, +0.59 % at ss_cold and +2.36 % at ff_hot. What remains at ff_hot is the X sink's
conductance (about 0.9 %), the follower current's dependence on D through the node-D source
(about 1 %) and M1's gate-drain capacitance (0.24 %). A cascode on the node-D source would
take the second term out, but node D has only 0.4 V below VDD at ff_hot.
