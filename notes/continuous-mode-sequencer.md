# Continuous-mode sequencer: four times the cells, four times the run time

A first sequencer for continuous operation was written and tested but not merged. It added
the pins CONT, REFRESH, REZERO and DUE, the outputs ZERO, EQUAL, ISO and HOLD, a refresh every
8192 clocks, a re-zero flag after 16 refresh periods, and a refresh of 9 clocks with READY low
(isolate, four clocks of mirror reset, release, three clocks of restore). Its RTL and gate-level
order tests, its reset test with illegal states forced during a wake-up and a refresh, the
logic bench around the model and a planted fault (the period counter never reloading, caught
with 22 failed checks) all passed, and the func deck read 40.2506 uS at tt against 40.2519 uS.

It could not go in as it was. Synthesised on sky130_fd_sc_hd it had 226 cells and 44 flops
against 57 cells, 2,408 transistors against 618. The wake, ipd and iact benches and the
transistor half of cosim_match simulate the sequencer as transistors, and ngspice evaluates
every device at every time point whether it switches or not:

| Run at tt | Before | With the continuous-mode sequencer |
|---|---|---|
| Sequencer transistor test, CPU time | 80 s | 550 s |
| Wake bench, 10 uA, CPU time | 161 s | 627 s |
| Power-down current at ff_hot (row, 20 uA limit) | 1.08 uA | 1.46 uA |

The wake runs alone would have taken CI past its 15-minute aim again.

Cause: a 13-bit synchronous period counter with its compare, a 4-bit flag counter, three
two-flop input synchronisers and their clock gate, and request holding, all in the one block
that the transistor benches must carry whole.

Not fixed yet. Ways out that keep the transistor benches' figures honest: ripple counters on a
clock gate of their own that stops outside continuous operation (fewer cells and no clock
edges during a wake-up), and the refresh timing in a block of its own, so that the benches
that need the wake-up path as transistors can co-simulate the counters while that block's own
transistor test reads its current.
