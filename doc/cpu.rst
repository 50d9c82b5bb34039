CPU time of the benches
=======================

Continuous integration
----------------------

``.ci/run`` on a fresh clone with an empty HOME, 8 cores, commit 9c0f661, took 12.6 minutes
(758 s) against the aim of 15 minutes. The ``signoff run signoff/healm.toml`` in it took 726 s
wall and 5,104 s of user time against the aim of 6,000 s, with ``make -j4 test`` (164 s wall,
322 s of user time) running beside it, and the healm_core run 27 s. Both configurations ended
in SIGNOFF PASS. The run folders' times give these per-run figures, with eight simulations at
a time:

.. list-table:: Run times in that CI run
   :header-rows: 1

   * - Bench
     - Runs
     - Median per run (s)
     - Sum (s)
   * - gm
     - 119
     - 14.7
     - 1,817
   * - wake
     - 9
     - 179.7
     - 1,657
   * - cosim_match
     - 3
     - 172.1
     - 517
   * - iact
     - 1
     - 198.3
     - 198
   * - model
     - 3
     - 60.8
     - 188
   * - stab
     - 3
     - 53.8
     - 161
   * - drift
     - 3
     - 38.3
     - 120
   * - flow
     - 1
     - 95.7
     - 96
   * - ipd
     - 1
     - 85.2
     - 85
   * - thd
     - 3
     - 24.6
     - 73
   * - bw
     - 3
     - 21.0
     - 64
   * - func
     - 3
     - 15.6
     - 47
   * - logic
     - 1
     - 9.4
     - 9

The gm runs at tt took 15.1 to 18.3 s, at most 9 % of the iact run's 198 s, and the benches
that keep the transistor sequencer (wake, iact, ipd and cosim_match, whose transistor half is
the longer) took about half the summed run time. The attempts on the way are in the notes on CI time.

The CI run of commit f338329, with the row follower_gate_drift and its gate_drift bench added,
took 12.6 minutes (756 s), the healm run 722 s wall and 4,961 s of user time, again with
SIGNOFF PASS on both configurations.

Per bench at tt
---------------

Each row is one ``make cpu-times`` target, ``signoff sim signoff/healm.toml BENCH --corner
tt --samples 0 -j 1``, on the 8-core development machine. The CPU time is the user time of
that command (GNU time, children included), so it holds signoff's extraction of the drawn
core and the bench's own scripts as well as ngspice. The time points are ngspice's accepted
and rejected time points, summed over the bench's decks, read by scripts/timepoints.py from
a second run of each deck with ``rusage all``. Every run is one ngspice thread on the whole
circuit with the core extracted, Gear integration, at signoff's reltol 1e-4 except the thd
deck (reltol 1e-3, notes on CI time). The sequencer is co-simulated (benches/dut_cosim.sp:
every flop and the clock in Icarus, the output stages that drive the pins as transistors)
except in the wake, ipd and iact benches and the transistor half of cosim_match, which keep
its transistor netlist and the bench's analog clock.

The func, gm, bw, thd, wake, drift, iact and stab rows ran four at a time beside the
100-seed ``make review-r2`` run (four more simulations), the cosim_match and model rows two
at a time beside the wake bench's time-point reruns, and the ipd row, after its deck was
shortened to 1.5 us, beside six simulations of other work; CPU times taken with eight simulations
on eight cores run slower than on an idle machine, while the time points do not move. The
model row holds the model bench's block runs, its fit, the model in Icarus and three
whole-circuit reference runs.

.. list-table:: ``make cpu-times`` on the final circuit, tt, extracted core
   :header-rows: 1

   * - Bench
     - Decks at tt
     - Simulated time
     - CPU time (s)
     - Accepted time points
     - Rejected time points
     - Sequencer
   * - func
     - 1
     - 3.06 us
     - 18.0
     - 1,550
     - 357
     - co-simulated
   * - gm
     - 3 (3 targets, func deck)
     - 3.06 us each
     - 42.9
     - 4,633
     - 1,081
     - co-simulated
   * - bw
     - 1
     - 3.1 us
     - 32.3
     - 3,729
     - 287
     - co-simulated
   * - thd
     - 1 (both common-mode directions)
     - 13.1 us
     - 32.8
     - 3,644
     - 173
     - co-simulated
   * - wake
     - 3
     - 3.8 us each
     - 531.1
     - 12,293
     - 3,753
     - transistors
   * - drift
     - 3
     - 23.2 us each
     - 100.5
     - 16,635
     - 1,054
     - co-simulated
   * - ipd
     - 1
     - 1.5 us
     - 68.3
     - 2,320
     - 329
     - transistors
   * - iact
     - 1
     - 3.3 us
     - 201.9
     - 4,529
     - 1,182
     - transistors
   * - stab
     - 1
     - 6.8 us
     - 51.6
     - 7,447
     - 290
     - co-simulated
   * - cosim_match
     - 2 (func deck both ways)
     - 3.06 us each
     - 144.4
     - 5,145
     - 1,507
     - both
   * - model
     - 9 (block runs and 3 whole-circuit runs)
     - block runs and 3 x 3.06 us
     - 77.0
     - 14,676
     - 2,003
     - co-simulated

The transistor benches now take most of the time: wake, ipd and iact are 801 s of the 1,301 s
above. Of cosim_match's 5,145 accepted time points, the func deck with the transistor
sequencer takes 3,595 (the total less the co-simulated func deck's 1,550). A drift deck takes
about 5,500 points for 23.2 us, since it steps at most 5 ns, the delay with which d_cosim hands
the logic's outputs on (notes on the co-simulated sequencer).

Before the clock moved into the logic, one func run at tt took 41.7 s of user time and
2,872 accepted and 819 rejected time points, the clock's edges costing about 40 time points
each before READY and after it (design review M6).
