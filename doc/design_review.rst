Design review of the plan
=========================

The plan was reviewed before design work by readers who had no part in it. They
worked concrete cases through it and reported only faults that they could show.
The table keeps each fault, how bad it was, what changed, and the test or run that
now covers it. "Typical" results come from the run named in the last column; corner
results come from ``signoff run signoff/healm.toml`` and are listed in the README.
A case that no run covers yet is named as such and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The replica compared the DC mirror ratio with ITUN, but the main pair
       transconducts with the incremental ratio. In moderate inversion that put
       Gm 19 % low at 80 uS and 18 % high at 20 uS.
     - Blocks gm_20 and gm_80 at every corner
     - The replica is a second main pair at IB, stepped by VT across R/4, so it
       measures the incremental gain at the main pair's operating point.
     - Rows gm_20 and gm_80 at every corner (``signoff run``; figures in the
       README, schematic). The open-loop VF2 sweep (benches/vf2_sweep.sp,
       ``make review-r1``, tt, schematic, E held at VE0): from 14 to 101 uS the
       replica's ratio agrees with the main pair's incremental ratio within
       0.92 %, where the DC ratio is 11 % low to 50 % high. At the crossings
       (``make -j3 crossings``, schematic) gm_20 and gm_80 are met with R low
       and cold (20.67 and 81.05 uS) and R high and hot (20.95 and 83.34 uS).
       gm_20 misses at ss, 1.62 V, 125 C with R low (22.02 uS, pending).
   * - R2
     - Each three-unit FG mirror had 1.8 % to 2.3 % sigma in K, and the bench's
       10 MOhm on ITUN took a further 1.4 % at 5 uA. Worst case reached 10 % to 11.5 %.
     - Budget did not close
     - Auto-zero reset of MI and MO, large current sources, ITUN source of 1 GOhm.
     - Rows gm_20_mismatch, gm_40_mismatch and gm_80_mismatch (10 seeds at tt,
       ss_cold and ff_hot, figures in the README). The 100-seed record
       (``make review-r2``, 40 uS, tt, schematic): mean 41.17 uS, sigma
       0.667 uS or 1.62 %, 39.78 to 43.05 uS, over the 1.3 % sigma budget
       (pending). Three sigma plus the 2.9 % systematic excess is 7.8 %,
       inside the 10 % limit. Rerun where the locked rows' worst sample sits
       (``make review-r2``, 100 seeds at 40 uS and ff_hot, extracted core,
       co-simulated sequencer with its clock in the logic): mean 40.86 uS, sigma
       0.557 uS or 1.36 %, 39.81 to 42.26 uS, still over the 1.3 % budget
       (pending). Three sigma plus the mean's 2.2 % excess is 6.3 %, inside the
       10 % limit.
   * - R3
     - Reset referenced both follower plates to INN, so 0.5 V differential at
       release or a 0.25 V common-mode move put X at 0.20 V or the follower gate
       at 1.37 V at ss_cold.
     - Blocks thd_40 at ss_cold
     - No plate switches on the main inputs. Inputs are AC-coupled at release,
       X sits at 0.35 V on a wide-swing sink.
     - Row thd_40 at every corner, with the common mode 0.1 V above release after
       READY and then 0.1 V below it (thd bench, which also prints the lowest
       X and highest follower gate): met (README). The release bench
       (benches/release.sp, ``make review-r3``): 50 mV differential through
       release, then a 0.1 V common-mode step up and down around the full swing.
       Highest follower gate, lowest X and least node D less follower gate
       (``make review-r3``, extracted core, rerun
       with the follower cascode, the higher X level and the shorter TUNE
       state): 1.400 V, 0.346 V, -0.255 V at tt; 1.438 V, 0.333 V, -0.527 V at
       ss_cold; 1.350 V, 0.357 V, +0.038 V at ff_hot. X stays 0.13 V above the
       wide-swing sink's 0.2 V floor. M1's drain is now the node under its
       cascode M1C, not node D, and its own saturation margin under this swing
       was not read in this run. The THD of this case is not measured.
   * - R4
     - T-gate plate switches at mid-rail barely conduct at ss, -40 C, 1.62 V:
       about 0.3 MOhm and a 0.9 MHz pole.
     - Blocks bandwidth_80, thd_40, wake_up at ss_cold
     - No switch on INP or INN. Only the replica plates switch, with nfets,
       at 0.20 V and 0.45 V.
     - Rows wake_up and gm_* at ss_cold: met. The wake bench prints replica_a,
       the replica gate step over the plate step, read on the difference of the
       two replica gates so that their common ringing after release drops out:
       0.435 at ss_cold and 0.418 at ff_hot (``signoff sim ... wake``,
       schematic), the capacitive ratio with the follower's gate load.
   * - R5
     - The pfet FG reset line took 1.5 us to settle after SLEEP against a 0.4 us
       RESET, and SLEEP pull-downs on pfet gates would let 3 mA into the outputs.
     - Blocks wake_up and supply_power_down
     - Auto-zero needs no external pfet level. VFOL has its own buffer, and every
       current source, cascode and reset-sink gate sits at its off rail in SLEEP.
     - Rows wake_up and supply_power_down (README): met. The wake bench prints
       node D and both mirror gates just before release. The wake-up after 50 us
       of SLEEP (benches/wake_sleep.sp, ``make review-r5``, 40 uS, schematic,
       clock held low in SLEEP until 1 us before PD falls): node D, MI gate and
       MO gate at release and the wake-up time are the same to the printed
       digits as after 0.5 us of SLEEP: 1.093 V, 0.470 V, 0.445 V and 1.00 us
       at ss_cold; 1.578 V, 1.153 V, 1.124 V and 0.90 us at ff_hot; 1.317 V,
       0.784 V, 0.756 V and 0.93 us at tt.
   * - R6
     - Weak-inversion gm in the bandwidth budget: with CT = 2.4 pF the conveyor
       gave 24 to 30 MHz at ff_hot.
     - Binding bandwidth_80 without margin
     - CT about 1 pF, CF about 0.3 pF, IB = 50 uA.
     - Rows bandwidth_80, bandwidth_80_stretch and stability_conveyor at every
       corner: met, 103 MHz worst at ff_hot, overshoot under 0.001 %.
   * - R7
     - An OTA buffering E could not reach VF2 0.19 V below VF1 at ss_cold.
     - Blocks gm_80 at ss_cold
     - E is a resistive node held at VE0 by R_E, and the OTA integrates E - VE0
       onto CH, whose voltage is VF2.
     - Rows gm_20 and gm_80 at ss_cold, the func and headroom benches print VF2
       and E (doc/headroom.rst). Row stability_tuning at every corner: met, and
       VF2 settles after the ITUN step at ss_cold (0.306 V to 0.278 V).
   * - R8
     - Releasing the FG resets and stepping the replica on one edge kept 2.7 % of
       a VT on the replica gate after a 0.3 ns skew.
     - Budget did not close
     - FG resets open one clock before TUNE, and plate A closes onto TUNP half a
       clock after it leaves TUNN.
     - Logic order test (``make test-logic``) checks the clock counts and the
       break-before-make order on RTL and gates: passes. The sequencer's own
       testbench around the model (row logic_bench, ``signoff run``) checks that
       PLATE rises half a clock after TUNE and never on its edge, and catches the
       planted fault plate_with_tune_edge. The wake bench prints replica_a.
   * - R9
     - With a transistor sequencer in every run, two minutes a run was optimistic.
     - Budget tight
     - Clock gated in SLEEP and after READY, decks end soon after their
       measurement.
     - CPU time of every bench at tt is recorded in doc/cpu.rst, and CI is timed.
   * - R10
     - Power-up with PD low leaves the sequencer unreset, so READY may start high.
     - Minor
     - PD is the asynchronous reset and must be high at power-up; unknown states
       decode to SLEEP.
     - Logic reset test in Icarus, now the row logic_reset (``signoff run``,
       logic.unknown_outputs = 0), and the logic testbench's power-up check with
       CLK and PD unknown before PD is driven high. The ipd bench powers up with
       PD high and holds it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - A five-transistor OTA balances with its output at VDD - VSG of its load.
       With VF1 fixed elsewhere, VF2 away from that balance needs an input offset
       of (VF2 - balance) / gain, which R_E turns into a Gm error: about 4 % at
       20 uS and ss_cold with a gain of 40.
     - Budget did not close (finite loop gain)
     - VF1 is made by dummies of the OTA's load branch, so the OTA balances at
       K = 1. The OTA gain is 67 to 77.
     - In the whole circuit E sits within 1 mV of VE0 at tt and 16 mV under it
       at ss_cold and 80 uS, where VF2 is furthest from VF1 (headroom bench,
       doc/headroom.rst). Row gm_20_mismatch_ss_cold of the project's
       configuration ran the 20 uS mismatch samples at ss_cold; the locked
       mismatch rows now run their samples at every corner and cover it. Its first run
       failed, 16.6 to 32.4 uS over 10 seeds, for reasons other than the OTA:
       reset levels that had not settled at RELEASE and a small ITUN mirror.
       After the fixes in the notes on ss_cold mismatch it reads 19.75 to
       21.52 uS (``signoff sim ... gm --corner ss_cold --samples 10``,
       schematic).

Findings from the corner runs
-----------------------------

These faults were found in the whole circuit's runs at the corners and crossings, after
the two reviews of the plan. Each was reworked to the same standard: the failing case
first, then a fix or the reason for none, then the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - Without mismatch the main pair sat above ITUN / VT by 3.1 % at tt, 2.0 % at
       ss_cold and 7.2 % at ff_hot (7.5 % at 20 uS). Node D and X move four times
       more per gate volt in the replica than in the main pair, and M1's gate-drain
       capacitance, the node-D source's output conductance and the X sink's output
       conductance each turn that into a gain difference.
     - Systematic budget (2.5 %) exceeded; gm rows at ff_hot without margin
     - Cascode on M1's drain with its gate on VDD and its bulk on its source;
       X raised to about 0.5 V; node-D sources at W = 80 um, L = 2 um.
     - Notes on the systematic Gm error, three attempts: +0.55 % at tt, +0.39 % at
       ss_cold, +1.73 % at ff_hot at 40 uS (diagnostic deck, schematic). Rows gm_20,
       gm_40 and gm_80 at every corner on the extracted core (README). The crossings
       (Crossings of the supply and temperature ranges) keep a larger excess at the hot
       crossings, listed in signoff/pending against the 2 % aim.
   * - C2
     - Mismatch at ff_hot: 10 fixed seeds at 40 uS gave 42.16 to 44.41 uS, sample 7
       outside the 44 uS limit, on top of the 7.2 % systematic error.
     - Blocks gm_40_mismatch at ff_hot
     - C1's fix; the locked mismatch rows now run their 10 seeds at tt, ss_cold and
       ff_hot.
     - Rows gm_20_mismatch, gm_40_mismatch and gm_80_mismatch at every corner
       (README). Before the core was drawn, 10 seeds at 40 uS and ff_hot gave 39.66 to
       41.81 uS, sigma 1.5 % (``signoff sim signoff/healm.toml gm --corner ff_hot
       --at itun=10u``, schematic).
   * - C3
     - The VFOL and VE0 buffers are feedback amplifiers with no step of their own.
       When first stepped, VE0 overshot by 9.8 % at ss_cold.
     - Stability unshown; 10 % row nearly missed
     - VE0's load capacitor from 6 pF to 12 pF (notes on the VE0 buffer).
     - Project rows stability_vfol_buffer and stability_ve0_buffer on the stab bench's
       VREF step at every corner (README).
   * - C4
     - If MO leaves saturation, K stops rising with VF2, the tuning loop's sign
       reverses and VF2 runs to the rail and stays there (notes on MO in triode).
     - Latent; no case seen since the mirrors grew to eight units
     - None added. The headroom bench prints MO's VSD less its VDSAT in replica A at
       80 uS, the case with the most mirror current.
     - Headroom bench at the three corners and the crossings (``make headroom``,
       ``make -j3 crossings``): the least margin is listed in Crossings of the supply
       and temperature ranges; no case comes within 0.05 V of triode.
   * - C5
     - At RELEASE node D and X fall to within 50 mV of VSS for about 80 ns at ss_cold
       and pull the MO gate to about 60 mV. A floating gate below VSS would turn on
       its reset switch, whose gate is at VSS, and past about -0.3 V at 125 C forward-
       bias the switch's junction.
     - Latent
     - None needed while the gates stay above VSS.
     - The wake bench prints the lowest mirror gate of the main P and replica A
       conveyors from RELEASE to 0.5 us after it; project row release_gate_floor holds
       it at 0 V or above at every corner and target (README), and the crossings run
       it too.
   * - C6
     - At ff, 1.62 V, 125 C with R high the bias loop was still settling from its
       start-up overshoot at RELEASE, and the follower gates were reset 0.26 V high:
       Gm 9 % above ITUN / VT at all three targets.
     - Gm rows at that crossing without margin
     - VREF amplifier tails three times wider; RESET one clock longer and TUNE one
       clock shorter (notes on the bias start-up overshoot).
     - ``make -j3 crossings`` (Crossings of the supply and temperature ranges).


Findings from the review of the built macro
-------------------------------------------

These were found after every row of the specification was met, in a review of the whole
macro as a user and a filter designer would take it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - M1
     - The sequencer's 85 kit cells, simulated as transistors in every whole-circuit
       run, took about 87 % of each run's time (func deck at tt, 123 s against 16 s
       with ideal sources on its outputs), although its clock is gated after READY.
       On a 2-core machine CI would have taken near 170 minutes.
     - CI over its time limit on a small machine
     - The analog benches co-simulate the sequencer: its gate netlist runs in Icarus
       through d_cosim, and the cells that drive its pins and their clock gate stay
       transistors (notes on the co-simulated sequencer). The wake and supply-current
       benches keep the transistor netlist, and the drift deck stops CLK after READY.
       M6 moved the flops and the clock into the logic.
     - Project rows cosim_match_gm and cosim_match_ready at every corner (README).
       CI's time and the CPU time of each bench are in doc/cpu.rst: after M6, CI took
       12.6 minutes and its healm run 5,104 s of user time, inside the aims of 15 minutes
       and 6,000 s.
   * - M2
     - The thd bench stepped the input common mode only up. Stepped 0.1 V down, which
       the datasheet allows, THD at 40 uS and ff_hot read -55.3 dBc against -79.0 dBc
       up, so the table's worst case (-72.0 dBc at ss_cold) did not hold.
     - Stretch goal held by 0.3 dB
     - The thd bench reads both directions in one run and the rows take the worse.
       The cause is the X sink's cascode leaving saturation at the negative peaks of
       X; no fix that costs nothing else was found.
     - Rows thd_40 and thd_40_stretch at every corner (README); notes on THD at
       ff_hot and the input common mode.
   * - M3
     - ``make demo``, the README's first command, stopped on a fresh clone because it
       built the sequencer but not the core's layout that the configuration reads.
     - Blocks a new user
     - Every make target that runs signoff on signoff/healm.toml depends on
       ``sim-inputs`` (sequencer netlists, co-simulated sequencer, core layout).
     - ``make demo`` on a fresh clone with an empty HOME: builds everything and
       prints Gm 40.2501 uS at tt (rerun on the final circuit).
   * - M4
     - Each output carried about 20 uA of DC current at zero input at 40 uS (21.6 uA at
       tt), 2.2 times ITUN at every target and the same sign on both outputs, which a
       filter's common-mode feedback would have to absorb for each macro on a node.
       MO's reset sink (L = 4 um) carries 1.55 to 1.8 times IB, and its drain step at
       release takes 10 % to 18 % off that, while the output sinks copied IB.
     - Common-mode load on the filter
     - The output sinks copy a fifth conveyor whose mirror output is reset and
       released exactly as MO is, drawn from the same layout cell (notes on the
       output common-mode current, three attempts).
     - Project row output_cm_current (gm bench, icm_ua, +-2 uA at 20, 40 and 80 uS at
       every corner): -0.65 to +0.73 uA after the fix on the extracted core (README).
   * - M5
     - The datasheet gave no small-signal figures for the pins, which a filter
       designer needs for the integrating capacitors and the filter's Q.
     - Missing information
     - The pins bench reads the input and output capacitances, the differential
       output resistance and Gm against the outputs' level after one wake-up.
     - ``make -j2 pins-runs`` at the three corners and targets, recorded in the
       datasheet's pin small-signal table. The intrinsic gain falls to about 25 at
       80 uS, where the output resistance drops about tenfold; its cause is not found.
       Rerun on the balanced output stage, the gain at 80 uS and ss_cold is 12.7 and
       Rout drops 13 to 14 times from 40 to 80 uS (datasheet, pin small-signal table).
   * - M6
     - The co-simulated form kept the five flops that drive the pins and their clock
       gate as transistors, so every edge of CLK, before READY and after it, cost about
       40 time points of the whole circuit: the func deck at tt took 2,872 accepted and
       819 rejected points and 41.7 s, about 40 % of the transistor form.
     - CI over its time limit
     - Every flop and the clock gate run in Icarus and the logic makes the clock; only
       the output stages that drive the pins stay transistors (kit inverters matching
       each flop's output stage, and the four clkinv_1 cells), and no clock edge enters
       the analog matrix. d_cosim hands each output on 5 ns late and every co-simulated
       deck steps at most 5 ns, so no output is made at a time point that ngspice may
       reject (notes on the co-simulated sequencer).
     - Project rows cosim_match_gm and cosim_match_ready at every corner (README);
       tests/scripts/test_seq_cosim.py holds the step bound against the output delay;
       ``make cpu-times`` and CI's time in doc/cpu.rst.
   * - M7
     - A checkout whose path held a capital letter broke every co-simulated bench:
       ngspice lowercases the string parameters of XSPICE models, so d_cosim looked
       for the compiled logic under a lowercased path that did not exist, and ``make
       demo`` stopped with "Unable to open input file".
     - Blocks a new user
     - The benches load the compiled logic through a path without capitals: the build
       folder itself when the checkout's path has none, otherwise a link under /tmp
       named from a hash of the checkout's path (mk/seq_cosim.mk); scripts/seq_cosim.py
       refuses a load path with capitals.
     - tests/scripts/test_seq_cosim.py copies the sources into a folder named with
       capitals, builds the co-simulated sequencer and runs a co-simulated deck to
       READY (``make test``). ``make demo`` from a fresh clone in a mktemp folder named Healm
       with an empty HOME builds everything and prints Gm 40.2501 uS at tt.
   * - M8
     - After the failed load of M7, one ngspice run hung asleep with no CPU time for
       about 12 minutes, until it was killed; nothing bounded a bench's time.
     - CI can wait without end
     - Every bench in signoff/healm.toml that co-simulates the sequencer carries a
       ``minutes`` bound that covers its longest corner with margin, so a run that
       hangs fails.
     - The bounds in signoff/healm.toml, exercised by every CI run; a hang of the
       kind seen was not reproduced.
   * - M9
     - The datasheet claimed the THD stretch goal at 1.62 V and 125 C, omitted that
       ITUN sinks its source in SLEEP, and called READY settled with any ITUN
       capacitance.
     - Misleads a user
     - The datasheet states the three conditions.
     - Stretch miss listed in signoff/pending.


Review of the continuous-operation plan
---------------------------------------

The plan for continuous operation, with a periodic refresh of the floating gates, was
reviewed before it was built. Only one part of it is built so far: the follower gates'
drift has a bound. The core's refresh switches, the sequencer that drives a refresh, the
tuning block's hold and the refresh rows are not built, and each case below that no run
covers stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R11
     - A refresh with a live input resets MI at IB - iR, so the output zero jumps to
       the input of that instant (Gm x 0.5 V at the input's peak).
     - Blocks continuous operation with an input present
     - An nfet switch at the centre of R and a matched one at the centre of the
       replica's R/4, opened through the reset, so that each conveyor carries IB
       whatever the input. A first drawing worked (on the extracted core MI of the
       main P conveyor read 51.35 and 51.28 uA at +0.25 and -0.25 V differential with
       the switches open, against 55.73 and 46.90 uA closed, tt), but its new trunks
       let the clock edges at READY kick the output by 4.9 %, and it was taken out
       (notes on the core's refresh switches).
     - Not built (pending).
   * - R12
     - A refresh resets FGO against the tuned VF2, so K restarts at 1.
     - Blocks the blank and Gm-step rows
     - CH holds VF2 while a buffer drives the FGO plates, its input switched to
       VF1 through the reset. Not built: VF2 spans 0.26 V (ss_cold, 80 uS) to
       1.26 V (ff_hot, 20 uS), and a unity-gain buffer of nfet_01v8 and pfet_01v8
       that follows that whole range is still to be found (notes on the plate
       buffer).
     - Not built (pending).
   * - R13
     - The main follower gates are never reset in continuous mode, so their drift has
       no bound; they rose 22 mV/ms at ff_hot.
     - Budget does not close
     - The follower gates' reset switch has its two drain junctions leak alike
       (notes on follower-gate drift). The main pair's own reset line (ZERO) is not
       built.
     - Project row follower_gate_drift at ff_hot (gate_drift bench, extracted core):
       -0.10 mV/ms against 2 mV/ms (README). The re-zero interval, its flag and THD
       at the end of its common-mode excursion are not built (pending).
   * - R14
     - Reset noise sampled at each refresh steps Gm, and a transient cannot see it.
     - Budget does not close
     - The Gm-step row is to be judged as the transient step plus three sigma of
       the sampled noise. Not built. An estimate from the operating point of the
       func stimulus at tt (schematic core, scratch probe): MO at 15.3 S/A,
       IB = 52 uA and iR = 18 uA in the replica, so a mirror-gate error in replica A
       moves Gm (IB / (2 iR) + 1/2) times as much as its own K. With about 49 uV rms
       of kT/C on each 1.7 pF mirror gate, three sigma comes to about 0.7 % before any
       transient step, over the 0.5 % row.
     - Not built (pending).
   * - R15
     - Every refresh row needs 8192 clocks of simulation before its first refresh.
     - Budget does not close
     - A REFRESH pin starts a refresh at once.
     - Not built (pending).
