# Sequencer counted wrongly in the whole circuit

Whole circuit at tt, transistor netlist of the sequencer, ngspice defaults.

READY came 1.4 us after PD fell instead of 2.8 us in one run and never came in another, while the same RTL passed the Icarus order test on RTL and gates. The kit flops toggled on the falling clock edge.

Cause: numerical. With the default trapezoidal integration at reltol 1e-3 the flops' internal nodes ring on the falling edge. A lone flop showed it too, and a 10 ps time-step limit made it go away.

Fix: every simulation runs with Gear integration at reltol 1e-4 ([spice] options in signoff/healm.toml). READY then comes 2.73 us after PD falls. Trapezoidal at reltol 1e-4 also counted correctly, and took 79 s against 91 s for Gear on a 5.5 us run. We kept Gear for its damping.
