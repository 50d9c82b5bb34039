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
     - Rows gm_20 and gm_80 at every corner (``signoff run``): met, 20.53 to
       21.52 uS and 80.55 to 85.43 uS (schematic). The crossings with R high and
       cold, R low and hot, and the open-loop VF2 sweep comparing incremental and
       DC ratios are not run yet (pending).
   * - R2
     - Each three-unit FG mirror had 1.8 % to 2.3 % sigma in K, and the bench's
       10 MOhm on ITUN took a further 1.4 % at 5 uA. Worst case reached 10 % to 11.5 %.
     - Budget did not close
     - Auto-zero reset of MI and MO, large current sources, ITUN source of 1 GOhm.
     - Rows gm_20_mismatch, gm_40_mismatch and gm_80_mismatch (10 seeds at tt):
       met, 19.27 to 21.85, 38.56 to 43.22 and 76.97 to 85.25 uS (schematic).
       The 100-seed record against the 1.3 % sigma budget is not run yet (pending).
   * - R3
     - Reset referenced both follower plates to INN, so 0.5 V differential at
       release or a 0.25 V common-mode move put X at 0.20 V or the follower gate
       at 1.37 V at ss_cold.
     - Blocks thd_40 at ss_cold
     - No plate switches on the main inputs. Inputs are AC-coupled at release,
       X sits at 0.35 V on a wide-swing sink.
     - Row thd_40 at every corner, with a 0.1 V common-mode step after READY
       (thd bench, which also prints the lowest X and highest follower gate):
       met, -51.2 dBc worst at ff_hot (schematic). The run with 50 mV
       differential at release is not run yet (pending).
   * - R4
     - T-gate plate switches at mid-rail barely conduct at ss, -40 C, 1.62 V:
       about 0.3 MOhm and a 0.9 MHz pole.
     - Blocks bandwidth_80, thd_40, wake_up at ss_cold
     - No switch on INP or INN. Only the replica plates switch, with nfets,
       at 0.20 V and 0.45 V.
     - Rows wake_up and gm_* at ss_cold: met. The wake bench prints replica_a,
       the replica gate step over the plate step: 0.435 at tt and 0.428 at
       ff_hot, the capacitive ratio with the follower's gate load. At ss_cold it
       reads 0.18 because its first sample still falls in the gates' settling
       after release, so that figure is not yet a measurement (pending).
   * - R5
     - The pfet FG reset line took 1.5 us to settle after SLEEP against a 0.4 us
       RESET, and SLEEP pull-downs on pfet gates would let 3 mA into the outputs.
     - Blocks wake_up and supply_power_down
     - Auto-zero needs no external pfet level. VFOL has its own buffer, and every
       current source, cascode and reset-sink gate sits at its off rail in SLEEP.
     - Rows wake_up (every corner, worst 1.42 us at ss_cold) and
       supply_power_down (0.84 uA at ff_hot): met. The wake bench prints node D
       and both mirror gates just before release. The wake-up after 50 us of
       SLEEP is not run yet (pending).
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
       break-before-make order on RTL and gates: passes. The wake bench prints
       replica_a.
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
     - Logic reset test in Icarus (``make test-logic``): passes, no unknown
       output. The ipd bench powers up with PD high and holds it.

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
     - The tune block bench (tests/blocks/tune_block.sp, with a bench-only
       behavioural replica) printed E - VE0 of at most 5 mV at ss_cold for the
       first OTA, 0.3 % of Gm; that OTA has since been resized. In the whole
       circuit E sits within 1 mV of VE0 at tt (headroom bench). The 20 uS
       mismatch samples at ss_cold are not run yet (pending).
