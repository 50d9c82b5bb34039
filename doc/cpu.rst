CPU time of the benches
=======================

Each figure is the user CPU time of ``signoff sim signoff/healm.toml BENCH --corner tt
--samples 0 -j 1``, taken with ``make -j5 cpu-times`` (GNU time, children included) on
the 8-core development machine, with five benches side by side and two more
simulations of other work beside them, before the fifth conveyor of the output stage
joined the core (notes on the output common-mode current). Every run is one ngspice
thread on the whole circuit with the core extracted and Gear integration at reltol 1e-4.
The gm deck ran at reltol 1e-3 then; it is now the func deck itself, so its row gives the
func deck's time. The sequencer is co-simulated (benches/dut_cosim.sp) except in the
wake, ipd and iact benches and in the transistor half of cosim_match, which keep its
transistor netlist. The model bench's figure holds its block runs, its fit, the model in
Icarus and three whole-circuit reference runs, three at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Simulated time
     - CPU time (s)
     - Per run (s)
     - Sequencer
   * - func
     - 1
     - 3.06 us
     - 100
     - 100
     - co-simulated
   * - gm
     - 3 (3 targets)
     - 3.06 us
     - about 300
     - 100 (func deck)
     - co-simulated
   * - bw
     - 1
     - 3.1 us
     - 121
     - 121
     - co-simulated
   * - thd
     - 1 (both common-mode directions)
     - 13.1 us
     - 317
     - 317
     - co-simulated
   * - wake
     - 3
     - 3.8 us
     - 860
     - 287
     - transistors
   * - drift
     - 3
     - 23.2 us, CLK stopped after READY
     - 326
     - 109
     - co-simulated
   * - ipd
     - 1
     - 3 us
     - 240
     - 240
     - transistors
   * - iact
     - 1
     - 3.3 us
     - 333
     - 333
     - transistors
   * - stab
     - 1
     - 6.8 us
     - 271
     - 271
     - co-simulated
   * - cosim_match
     - 1 (func deck twice)
     - 3.06 us
     - 389
     - 389
     - both
   * - model
     - 1
     - block runs and 3 x 3.06 us
     - 362
     - 362
     - co-simulated

The co-simulated func deck costs about 40 % of the transistor one (notes on the
co-simulated sequencer): the clock's edges still switch the clock gate and the BIAS_EN
flop, which stay transistors, and cost about 40 time points of the whole circuit each.
