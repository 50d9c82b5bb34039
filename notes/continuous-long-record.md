# Long records in continuous mode: what a refresh period costs to simulate

The row continuous_drift needs one record over a whole refresh period (8192 clocks, 0.82 ms
at 10 MHz) at ff_hot. Two runs of the follower-gate drift deck (benches/gate_drift.sp, whole
circuit, extracted core, co-simulated sequencer, 10 uA, ff_hot) on a copy of the deck measured
what such a record costs:

| Largest time step | 33 us record | Result |
|---|---|---|
| 5 ns (as in every co-simulated deck) | 43 s of user time, extraction included | main gate drift -0.10 mV/ms, as the row reads |
| 50 ns | failed at 0.82 us | ngspice stopped with "time reversal in Icarus Shim VPI" |

The 50 ns run failed during the wake-up, where the sequencer's outputs move. After READY the
co-simulated logic keeps its clock running, so d_cosim still sees an event every 50 ns, and a
step above the 5 ns with which d_cosim hands on the logic's outputs was not shown to work
there either. At 1.3 s per microsecond, one record of a full period would take about
1,100 s at ff_hot, about a fifth of CI's whole simulation budget, in one thread.

Ways out, not built yet: a long record whose control lines are ideal sources at the
sequencer's levels and edges (the sequencer's outputs do not move between refreshes, and
nothing in the analog then limits the step), checked against the co-simulated sequencer over
a short window; or a refresh period read from a shorter record with the drift law fitted.
