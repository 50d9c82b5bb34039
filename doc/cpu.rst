CPU time of the benches
=======================

Each figure is the user CPU time of ``signoff sim signoff/healm.toml BENCH --corner tt``,
taken with ``make -j9 cpu-times`` (GNU time, children included) on the 8-core
development machine, with the benches running side by side and, in the last record,
three long design-review runs beside them (up to 14 ngspice processes on 8 cores),
which inflates user time against a machine running eight. Every run is one
ngspice thread on the whole circuit, transistor sequencer included, with Gear
integration at reltol 1e-4. ``signoff sim`` at tt runs every ITUN value that the
bench's rows name and, for gm, the 30 mismatch samples as well.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Simulated time
     - CPU time (s)
     - Per run (s)
   * - func
     - 1
     - 4.4 us
     - 185
     - 185
   * - gm
     - 33 (3 targets, 30 samples)
     - 4.4 us
     - 6123
     - 186
   * - bw
     - 1
     - 3.8 us
     - 192
     - 192
   * - thd
     - 1
     - 8.6 us
     - 319
     - 319
   * - wake
     - 3
     - 5.5 us
     - 654
     - 218
   * - drift
     - 3
     - 23.9 us
     - 1827
     - 609
   * - ipd
     - 1
     - 3 us
     - 107
     - 107
   * - iact
     - 1
     - 4 us
     - 176
     - 176
   * - stab
     - 1
     - 7.5 us
     - 319
     - 319

The whole ``signoff run`` in CI (every row at the corners it names, 75 whole-circuit
runs, then the planted fault's run) took 1806 s for its spec check and 140 s for the
fault on 8 cores, and the whole of ``.ci/run`` on a fresh clone 34.5 minutes, over its
30-minute target (signoff/pending, notes on CI time). The 49 gm runs (three targets at
three corners, 30 mismatch samples at tt and 10 at ss_cold) are most of it; the three
drift runs at ff_hot are the longest single runs.
