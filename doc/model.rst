Real-number model
=================

The model (model/healm_gm.sv) is the whole macro in SystemVerilog with real-valued
analog pins. Its sequencer is the RTL itself, so the wake-up timing is exact to the
clock. The analog part is a handful of laws, each fitted to a short block run of the
transistor circuit at the corner being modelled. We use it for the records that are
too long for ngspice (THD over Gm and amplitude) and for the sequencer's own testbench.

Equations
---------

Let dv = VF2 - VF1 be the tuning voltage and VT = TUNP - TUNN the replica step.

* Main pair: ln Gm(dv) = g0 + g1 dv + g2 dv^2 + g3 dv^3.
* Replica: ln (I_A - I_B)(dv) = r0 + r1 dv + r2 dv^2 + r3 dv^3, scaled by VT / 0.25 V.
* Balance: the loop settles where I_A - I_B = tune_gain x 4 ITUN + tune_offset.
  tune_gain holds the ITUN and replica B mirror ratios, and tune_offset the OTA's offset
  over R_E.
* Loop: after PLATE rises and a dead time, dv moves towards its balance with a first-order
  time constant that depends on ln(ITUN / 10 uA).
* Output: OUTP - OUTN = Gm f(v) through one pole, where v is the differential input less the
  value stored at release, and f(v) = v + h2 v^2 + h3 v^3 + h5 v^5, normalised so that its
  +-0.1 V chord is 1 (the gm deck's own measurement). h3 depends on ln(Gm / 40 uS).
* Drift: Gm is multiplied by 1 + drift_rate x (t - t_release).

In SLEEP and while the floating gates are in reset the output is zero, and the input is
tracked so that the level at release becomes the zero of the burst.

Parameters and where they come from
-----------------------------------

The model bench (``signoff sim signoff/healm.toml model --corner C``, scripts/model_bench.py)
runs these decks at corner C, all with the drawn core's extraction and the bias and tuning
schematics:

.. list-table::
   :header-rows: 1

   * - Block run
     - Deck
     - Parameters
   * - Tuning loop with a starting law
     - benches/model/tune_block.sp
     - VF1 and EB levels for the core runs
   * - Core and bias, loop open, ten VF2 levels
     - benches/model/law.sp
     - Gm law, replica law (levels around the three targets), VF2 load, floating-gate coupling
   * - Core and bias at the three targets' dv
     - benches/model/shape.sp
     - Output pole (20 mV step, scripts/bw.py), h2, h3, h5 (one whole 1 MHz, 1.0 Vpp sine
       cycle, fitted with a lag term), drift
   * - Tuning loop at 5, 10 and 20 uA, replica replaced by the fitted law
     - benches/model/tune_block.sp
     - tune_gain, tune_offset, dead time and time constant

The bench then writes the parameter file, runs the model in Icarus at 5, 10 and 20 uA
with the gm deck's two input levels (model/tb_gm.sv), and runs the whole circuit at the same
ITUN values with the gm deck itself as the reference. It prints the model's Gm, the reference
Gm and the worst error, which the model row holds to 3 %. No figure of the reference run
enters the fit.

The typical corner's file is committed as model/healm_gm_tt.params (``make model-params``)
because the sequencer's testbench needs one without running ngspice.

Agreement
---------

From ``signoff sim signoff/healm.toml model --corner C`` on each locked corner, model
against the whole circuit with the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 uS
     - 40 uS
     - 80 uS
     - Worst error
   * - tt
     - 20.22 (20.21)
     - 40.35 (40.31)
     - 80.14 (80.04)
     - +0.13 %
   * - ss_cold
     - 20.27 (20.16)
     - 40.08 (40.14)
     - 79.16 (78.73)
     - +0.58 %
   * - ff_hot
     - 20.52 (20.52)
     - 40.94 (40.90)
     - 81.48 (81.44)
     - +0.10 %

Each cell gives the model's Gm in uS and, in parentheses, the transistors'. The same runs give
the model's output pole and its THD at 40 uS and 1.0 Vpp:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pole (model)
     - Bandwidth at 80 uS (transistors, bw row)
     - THD (model)
     - THD (transistors, release common mode)
     - THD (transistors, common mode 0.1 V up, down)
   * - tt
     - 105.3 MHz
     - 88.3 MHz
     - -76.0 dBc
     - not run
     - -73.6 dBc, -70.5 dBc
   * - ss_cold
     - 135.2 MHz
     - 113.4 MHz
     - -81.4 dBc
     - not run
     - -72.0 dBc, -74.6 dBc
   * - ff_hot
     - 104.4 MHz
     - 74.8 MHz
     - -63.4 dBc
     - -66.8 dBc
     - -79.0 dBc, -55.3 dBc

The model's pole comes from the core and bias alone, so it sits 19 to 40 % above the whole
circuit's bandwidth. Its THD is taken at the release common mode, like the thd_release_cm
deck, while the thd bench reads it with the common mode 0.1 V above release and then below. At
ff_hot the step up lowers THD by about 12 dB and the step down raises it by about 11 dB
(notes on THD at ff_hot and the input common mode). The bandwidths are from the CI run in
the README, the thd bench's figures from ``signoff sim signoff/healm.toml thd --corner
CORNER --at itun=10u`` and the release common-mode figure from ``signoff sim
signoff/healm.toml thd_release_cm --corner ff_hot``.

THD sweep
---------

``make thd-sweep`` runs the model bench at tt (or MODEL_CORNER), then the model over Gm from
20 to 80 uS and input from 0.2 to 1.0 Vpp differential at 1 MHz (model/tb_thd.sv,
scripts/model_thd_sweep.py), and writes build/model/thd_sweep.csv. The datasheet plots it.

Limits
------

The laws are fitted between the levels that bracket 20 and 80 uS, so the model is not valid
beyond that range. The loop's settling comes from the tuning block with a stand-in replica
that has the core's VF2 load but not its node E capacitance, so the model's wake-up time is an
estimate; READY is exact because it comes from the RTL. In the whole circuit at tt and 80 uS
(the wake deck at ITUN = 20 uA with PD falling at 0.2 us, rerun with node E saved), E falls from
1.0 V to 0.17 V at 1.0 us, just after TUNE, and is within 2 mV of VE0 from 1.8 us, so the OTA
slews VF2 meanwhile. The stand-in has no such dip, and the model's wake-up reads 1.02 us
against the transistors' 1.27 us there. Mismatch is not modelled.
