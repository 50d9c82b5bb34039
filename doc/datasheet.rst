Healm datasheet
===============

Healm is a transconductor macro in SKY130 for continuous-time Gm-C filters. Its
transconductance follows a bench current, Gm = ITUN / VT, from 20 to 80 uS without
trimming, and it sleeps between bursts and wakes in about 2 us.

Each input drives a floating-gate source follower that attenuates it by a = 0.4, and
the two followers drive second-generation current conveyors that hold R = 20 kOhm
between their X nodes. Floating-gate pfet mirrors copy the conveyor currents to the
outputs with gain K, so Gm = 2Ka/R = 40 uS x K. A replica pair of conveyors, stepped
by VT = 250 mV, sets K through the control voltage VF2 so that the replica's current
matches ITUN whatever R does. A 10 MHz sequencer resets the floating gates, closes the
tuning loop and raises READY after PD falls. The Healm circuit notes explain each block.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Pin
     - Direction
     - Level
     - Notes
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - One supply for the analog blocks and the sequencer
   * - INP, INN
     - input
     - any common mode at release, then up to 1.0 Vpp differential
     - Capacitive (floating-gate plates), no DC path. The level at release becomes
       the zero of the burst
   * - OUTP, OUTN
     - output
     - current, Gm x (INP - INN) differential
     - Must be held near VDD/2 by the load
   * - VREF
     - input
     - 1.000 V
     - Sets the bias current IB = VREF / R_B (50 uA at nominal R)
   * - TUNP, TUNN
     - input
     - 0.45 V and 0.20 V
     - Replica plates. VT = TUNP - TUNN
   * - ITUN
     - input
     - 5 to 20 uA into the pin while PD is low, off while PD is high
     - Sets Gm. Source impedance 1 GOhm or more. Held at VSS in SLEEP, where it
       sinks the source's current
   * - PD
     - input
     - high sleeps, low wakes
     - Asynchronous reset of the sequencer. Must be high at power-up
   * - CLK
     - input
     - 10 MHz
     - Free-running. The macro gates its own copy
   * - READY
     - output
     - high after tuning
     - Rises a fixed 13 clocks after TUNE. Gm has settled by then when the ITUN
       source adds no capacitance of its own (Operating conditions)

Pin small-signal figures
~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the loading that a filter sees at the pins. The pins bench wakes the
macro through the sequencer and measures in transient after READY, because the floating
gates hold their charge only there. An AC analysis at the DC operating point would see
gate levels set by leakage instead. The bench holds OUTP and OUTN with its own sources
and puts a 20 mV peak tone at 1 MHz on one pin at a time while the other pins stay at their
levels. A pin's capacitance is the quadrature part of its current over one whole cycle,
divided by the tone's angular frequency. The output capacitance does not include the
0.5 pF load.

The output resistance Rout is read at zero input with the outputs held 0.2 V either side
of VDD/2, first with OUTP high and then with OUTN high. It uses the same differential
convention as Gm, with the currents flowing out of the pins::

    I(OUTP) - I(OUTN) = Gm x (V(INP) - V(INN)) - (V(OUTP) - V(OUTN)) / Rout

so Gm x Rout is the open-circuit differential voltage gain, and a load connected between
OUTP and OUTN sees 2 Rout. The gain takes Gm from the same run, read from two input
levels as in the gm bench. The common-mode output current is (I(OUTP) + I(OUTN)) / 2 at
zero input with both outputs at VDD/2, and the load must take it.

Each value below is the worst of tt, ss_cold and ff_hot, that is the largest capacitance
and current and the lowest resistance and gain. It comes from ``signoff sim
signoff/healm.toml pins --corner CORNER --at itun=ITUN`` with the corner of the last
column and ITUN = 5, 10 or 20 uA for 20, 40 or 80 uS, extracted core, co-simulated
sequencer with its clock in the logic; ``make -j2 pins-runs`` runs all nine, and these
are its figures on the balanced output stage (notes on the output common-mode current).

.. list-table::
   :header-rows: 1
   :widths: 34 15 15 15 21

   * - Figure
     - 20 uS
     - 40 uS
     - 80 uS
     - Worst at
   * - Input capacitance, INP / INN, at 1 MHz
     - 288.0 / 288.2 fF
     - 288.0 / 288.2 fF
     - 288.0 / 288.2 fF
     - ss_cold
   * - Output capacitance, OUTP / OUTN, at 1 MHz
     - 184.4 / 156.2 fF
     - 195.2 / 166.5 fF
     - 218.3 / 188.6 fF
     - ss_cold
   * - Differential output resistance Rout
     - 8.87 MOhm
     - 2.25 MOhm
     - 0.162 MOhm
     - ss_cold
   * - Intrinsic gain Gm x Rout
     - 179
     - 90.3
     - 12.7
     - ss_cold
   * - Common-mode output current, out of each pin
     - 0.04 uA
     - 0.09 uA
     - 0.76 uA
     - ss_cold (40 uS: ff_hot)

At tt and 40 uS the same bench reads 260.3 / 260.5 fF on the inputs, 190.2 / 161.6 fF
on the outputs, Rout = 2.74 MOhm and a gain of 110. The input capacitance does not move
with Gm, since ITUN only changes the mirrors. Most of the output capacitance is wiring in
the drawn core: the extracted netlist holds 118.5 fF of wiring capacitance on OUTP and
97.3 fF on OUTN (scripts/net_caps.py, before the fifth conveyor joined the output stage),
so OUTP reads about 29 fF more than OUTN.

Rout falls much faster than the output currents rise. From 40 to 80 uS it drops by a
factor of 13 to 14 at each corner, so at 80 uS the intrinsic gain is only 12.7 to 17.9
over the corners; an integrator built on the macro at 80 uS has a DC gain that low, and
its Q suffers with it. Its cause is not found. The balanced output stage lowered Rout:
before it, the same bench read 4.90 MOhm at tt and 40 uS and a gain of 24.7 at 80 uS and
ss_cold.

Gm hardly depends on the level at which the load holds the outputs. With both outputs
0.3 V above or below VDD/2, Gm moves by at most 0.12 % at tt and ff_hot and by 0.19 % at
ss_cold and 80 uS, where it reads 78.46 uS against 78.61 uS at VDD/2 (pins bench, same
runs).

Tuning law
----------

At TUNE the replica's plate A steps from TUNN to TUNP, so the replica's resistor
(R/4) carries iR = aVT / (R/4), about 20 uA. Its two mirror outputs then differ by
2K iR, which is compared at node E with four copies of ITUN. An OTA integrates E
against VE0 onto the hold capacitor whose voltage is VF2, and moves K until the two
are equal. At balance::

    Gm = 2Ka/R = ITUN / VT

so ITUN = 5, 10 and 20 uA give 20, 40 and 80 uS. For example, a filter that needs
60 uS takes ITUN = 15 uA. Because the replica is built of the same conveyors at the
same IB, it measures the incremental mirror gain that the main pair transconducts
with, and the spread of R drops out.

K spans 0.35 to 2.8. At nominal R that is 14 to 112 uS, but R (res_high_po) moves
by about -17 % to +21 % over the corners and the temperature range, so the 20 to
80 uS targets already need K from 0.41 to 2.41 (design estimate). The gm bench was
run from ITUN = 4 to 22 uA at tt, ss_cold and ff_hot (``make datasheet-runs``,
extracted core), and Gm stayed within -2.5 % and +2.9 % of ITUN / VT over that span
(plot below).

The top end is where the loop runs short first. At ss_cold and ITUN = 22 uA, VF2 has
come down to 0.26 V, near the bottom of the OTA's output range, E has fallen to
0.964 V from about 1.0 V, and Gm reads 85.8 uS, 2.5 % low. Beyond the K range the
loop cannot balance, so VF2 stops at the end of the OTA's range and Gm no longer
follows ITUN. If replica A's output device MO leaves saturation at the top end, the
loop's sign reverses and VF2 latches at the rail until the next wake-up
(Crossings of the supply and temperature ranges, Tuning loop latch). ITUN should
therefore stay within 5 to 20 uA, with the runs above as the measured margin.

Wake-up sequence
----------------

The sequencer (rtl/healm_seq.sv) runs on CLK. PD passes through a two-flop
synchroniser on the free clock, and the state machine runs on a clock gated by the
kit's clock-gate cell (sky130_fd_sc_hd__dlclkp), which stops it in SLEEP and after
READY. The clock counts are RESET_CLOCKS = 5, RELEASE_CLOCKS = 1 and
TUNE_CLOCKS = 13. Times below are from the first rising clock edge after PD falls
(edge 1), at 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 46

   * - State
     - Entered at
     - Time after edge 1
     - Outputs
   * - SLEEP
     - PD high, asynchronously
     -
     - Bias off, every current source at its off rail, floating gates in reset,
       READY low, clock gated
   * - RESET
     - edge 2 (synchroniser)
     - 0.1 us
     - Bias on, floating gates held in reset at their operating levels
   * - RELEASE
     - edge 7 (5 clocks)
     - 0.6 us
     - Floating-gate resets off
   * - TUNE
     - edge 8 (1 clock)
     - 0.7 us
     - Hold capacitor freed and plate A off TUNN, then plate A on TUNP half a clock
       later
   * - READY
     - edge 21 (13 clocks)
     - 2.0 us
     - READY high, clock gated, tuning loop stays closed

READY therefore rises 2.0 to 2.1 us after PD falls, depending on where PD falls in
the clock period. The benches let PD fall 25 ns before a rising edge, and READY reads
2.026 us at tt, ss_cold and ff_hot (gm bench, ``make datasheet-runs``) and at every
crossing (``make -j3 crossings``). PD must stay low over two rising clock edges
before the macro leaves SLEEP. Taking PD high sends the macro back to SLEEP at once,
and PLATE is cleared ahead of TUNE so that the replica's plate switches never
conduct together.

The output current settles well before READY. At tt it is within 2 % of its final
value from 1.32 us at 20 uS, 1.02 us at 40 uS and 1.27 us at 80 uS (wake bench,
``make datasheet-runs``). The clock edges then kick the output by a fixed current
whatever Gm is, about 0.07 uA on the edge before READY and 0.2 uA on the READY edge.
Against the wake bench's small signal (0.2 V differential, 4 uA at 20 uS) that is
4.9 % at 20 uS and 2.5 % at 40 uS, so the wake_up figure reads 2.03 us there, at
READY. The same holds at 20 uS at ss_cold and at 20 and 40 uS at ff_hot, while the
other cases settle between 1.09 us (ss_cold, 40 uS) and 1.37 us (ss_cold, 80 uS)
(wake bench, ``make datasheet-runs``). The clock is stopped
after READY, so nothing disturbs the output later.

Operating conditions
--------------------

The macro is specified for these conditions. The last column gives what the
benches apply, and through which source impedance.

.. list-table::
   :header-rows: 1
   :widths: 26 28 46

   * - Condition
     - Range
     - In the benches
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1.8 V at tt, 1.62 V at ss_cold, 1.98 V at ff_hot
   * - Temperature
     - -40 to 125 C
     - 27 C at tt, -40 C at ss_cold, 125 C at ff_hot
   * - Input common mode
     - any level from VSS to VDD at release, then within +-0.1 V of it
     - VDD/2 through 1 kOhm at release in every bench. The thd bench holds it 0.1 V
       above release after READY, then 0.1 V below. Other release levels are not
       simulated yet
   * - Differential input
     - within +-50 mV of zero at release, then up to 1.0 Vpp
     - 0 V at release and a 1.0 Vpp sine at 1 MHz after READY in the thd bench,
       50 mV through release in the release bench (``make review-r3``)
   * - VREF
     - 1.000 V
     - through 1 kOhm
   * - TUNP, TUNN
     - 0.45 V and 0.20 V (VT = 250 mV)
     - ideal sources
   * - ITUN
     - 5 to 20 uA into the pin while PD is low, off while PD is high, source
       impedance 1 GOhm or more
     - current source with 1 GOhm in parallel and no capacitance of its own, left
       on in SLEEP
   * - CLK
     - 10 MHz
     - 1 ns edges through 50 Ohm
   * - Outputs
     - held near VDD/2, 0.5 pF each
     - VDD/2 through 50 Ohm, 0.5 pF on each pin

At wake-up the ITUN current alone charges the pin from VSS, together with the gates of
the ITUN diode and its four copies. A source that adds several picofarads to the pin
therefore delays tuning at 5 uA, and READY, which is a fixed clock count, can then rise
before Gm has settled.

Results
-------

Each row is the specification's with its limit, except the project's own rows,
which are marked. The runs that made the figures are:

* CI: ``signoff run signoff/healm.toml`` inside .ci/run on a fresh clone, as recorded in
  the README (Results).
* core: ``signoff run signoff/healm_core.toml``, which ends in SIGNOFF PASS.
* datasheet: ``make -j3 datasheet-runs``, one ``signoff sim`` run for each bench,
  corner and ITUN value, without mismatch samples.
* thd: ``signoff sim signoff/healm.toml thd --corner CORNER --at itun=10u`` at the three
  corners, with the bench stepping the common mode both ways (THD against the input
  common mode).

"Extracted" means that the signal core is simulated from its drawn layout's C-only
extraction, with the bias and tuning blocks as transistor schematics with junction areas
and estimated wire loads. signoff labels every analog row "met on the schematic",
because healm_bias and healm_tune are not drawn yet; the core's share of each figure does
come from its extraction. The sequencer is co-simulated in the func, gm, bw, thd, drift,
stab and pins benches and the model's reference runs (its logic and clock in Icarus, the
output stages that drive its pins as transistors) and is wholly transistors in the wake,
ipd and iact benches; rows cosim_match_gm and cosim_match_ready hold the two to each other. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low). The worst
value is the one nearest its limit.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 20 12 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - function_tt, Gm at ITUN 10 uA
     - 36 to 44 uS
     - 40.31 uS
     - tt
     - extracted
     - CI
   * - function, every corner
     - 36 to 44 uS
     - 40.90 uS
     - ff_hot
     - extracted
     - CI
   * - gm_20
     - 18 to 22 uS
     - 20.52 uS
     - ff_hot
     - extracted
     - CI
   * - gm_40
     - 36 to 44 uS
     - 40.90 uS
     - ff_hot
     - extracted
     - CI
   * - gm_80
     - 72 to 88 uS
     - 81.44 uS
     - ff_hot
     - extracted
     - CI
   * - gm_20_mismatch (10 seeds a corner)
     - 18 to 22 uS
     - 21.06 uS
     - ff_hot, sample 8
     - extracted
     - CI
   * - gm_40_mismatch (10 seeds a corner)
     - 36 to 44 uS
     - 42.02 uS
     - ff_hot, sample 8
     - extracted
     - CI
   * - gm_80_mismatch (10 seeds a corner)
     - 72 to 88 uS
     - 83.63 uS
     - ff_hot, sample 8
     - extracted
     - CI
   * - bandwidth_80
     - at least 25 MHz
     - 74.8 MHz
     - ff_hot
     - extracted
     - CI
   * - bandwidth_80_stretch
     - at least 50 MHz
     - 74.8 MHz
     - ff_hot
     - extracted
     - CI
   * - thd_40 (1 MHz, 1.0 Vpp)
     - at most -45 dBc
     - -55.3 dBc
     - ff_hot, common mode down
     - extracted
     - thd
   * - thd_40_stretch
     - at most -55 dBc
     - -55.3 dBc
     - ff_hot, common mode down
     - extracted
     - thd
   * - wake_up
     - at most 3 us
     - 2.03 us
     - ss_cold, 5 uA
     - extracted
     - CI
   * - drift (20 us window)
     - at most 5 %
     - 0.021 %
     - ff_hot, 5 uA
     - extracted
     - CI
   * - supply_power_down, VDD current, the whole draw only with the ITUN source off
     - at most 20 uA
     - 1.07 uA
     - ff_hot
     - extracted
     - CI
   * - supply_active (40 uS)
     - at most 1.8 mA
     - 1.07 mA
     - tt
     - extracted
     - CI
   * - stability_bias, stability_tuning, stability_conveyor (overshoot)
     - at most 10 %
     - 0.040 %
     - tt
     - extracted
     - CI
   * - stability_vfol_buffer (project row)
     - at most 10 %
     - 0.003 %
     - ff_hot
     - extracted
     - CI
   * - stability_ve0_buffer (project row)
     - at most 10 %
     - 1.53 %
     - ff_hot
     - extracted
     - CI
   * - release_gate_floor (project row)
     - at least 0 V
     - 0.081 V
     - ss_cold, 10 uA
     - extracted
     - CI
   * - core_replica_match, replica against main pair at VF2 = VF1 (project row)
     - within 3 %
     - -1.82 %
     - ff_hot
     - extracted
     - core

Every row is met at the three corners, the stretch rows too. At 1.62 V and 125 C the
THD stretch goal fails with the common mode stepped down, with fast transistors and with
slow transistors and R and C low (signoff/pending). Without mismatch Gm sits within 2.6 % of ITUN / VT at the three
corners, and at the crossings of the supply and temperature ranges (``make -j3
crossings``, extracted core) every Gm row is met, with 20.71 uS at 20 uS (+3.6 %) at
ss, 1.62 V, 125 C and R low the largest excess (Crossings of the supply and
temperature ranges).

Model, sequencer and flow
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 20 12 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - model_gm, model against transistors at 20, 40 and 80 uS
     - within 3 %
     - +0.58 %
     - ss_cold, 20 uS
     - model against extracted
     - CI
   * - model_gm_20_band, _40_band, _80_band (project rows)
     - the gm rows' bands
     - 20.22, 40.35, 80.14 uS
     - tt
     - model
     - CI
   * - logic_bench, failed checks
     - 0
     - 0
     - RTL and gate netlist
     - RTL
     - CI
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - RTL
     - RTL
     - CI
   * - flow_violations
     - 0
     - 0
     - sky130hd, routed
     - flow
     - CI
   * - flow_setup_slack (5 % derate)
     - at least 0 ns
     - 26.93 ns
     - slow corner, PLATE output
     - flow
     - CI
   * - flow_hold_slack (5 % derate)
     - at least 0 ns
     - 0.26 ns
     - fast corner
     - flow
     - CI

The model is fitted to block runs at each corner and compared with the whole circuit
(Real-number model). The sequencer's testbench runs the RTL and the gate netlist around
the model with the typical corner's parameters. The flow places and routes the
project's own synthesised netlist of the sequencer at the slow (ss, 1.60 V, -40 C) and
fast (ff, 1.95 V, 100 C) Liberty corners, the nearest that the kit provides.

THD against the input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thd bench reads its 1 MHz, 1.0 Vpp sine at 40 uS over four cycles with the input
common mode 0.1 V above its level at release and over four more with it 0.1 V below, in
one run, and the thd rows read the worse of the two. The release level itself is run by the thd_release_cm deck
(``signoff sim signoff/healm.toml thd_release_cm --corner ff_hot``). All figures are from
the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stepped up
     - At release
     - Stepped down
   * - tt
     - -73.6 dBc
     - not run
     - -70.5 dBc
   * - ss_cold
     - -72.0 dBc
     - not run
     - -74.6 dBc
   * - ff_hot
     - -79.0 dBc
     - -66.8 dBc
     - -55.3 dBc

Each 0.1 V of common mode moves the lowest X by about 35 mV. Stepped down at ff_hot, the
cascode of the X sink leaves saturation at the negative peaks of the sine, where X falls
to 0.365 V against 0.325 V, the sum of the saturation voltages of the sink's two
devices. Its current then follows X near those peaks, and the third harmonic that this
adds sets THD with the common mode stepped down at ff_hot (notes on THD at ff_hot and
the input common mode). That figure meets the specification's -45 dBc by 10.3 dB and the
-55 dBc stretch goal by 0.3 dB. At 1.62 V and 125 C the lower supply takes that margin,
and the stretch goal fails there. At tt and ss_cold both directions stay below -70 dBc.

Plots
-----

The plots are generated by scripts/datasheet_plots.py (``make datasheet-plots``) from
the runs of ``make -j3 datasheet-runs``.

.. image:: datasheet/gm_itun.png

Gm against ITUN from the gm bench at ITUN = 4, 5, 7, 10, 14, 20 and 22 uA, at tt,
ss_cold and ff_hot, extracted core, against the ideal ITUN / VT and its +-10 % band.
Every one of the 21 runs gave its point.

.. image:: datasheet/freq_response_80.png

Gm(f) normalised to DC at 80 uS (ITUN = 20 uA), from the bw bench's 20 mV
differential step at 3.0 us at the three corners, extracted core, converted by the
bw row's own script: 88.3 MHz at tt, 113.4 MHz at ss_cold and 74.8 MHz at ff_hot.

.. image:: datasheet/wake_up.png

The wake bench at tt and 20, 40 and 80 uS, extracted core: the output current over
its final value against time from PD falling, with the 2 % band and READY, whose
time (2.026 us) comes from the gm run at the same corner and ITUN because the wake
bench does not record READY.

.. image:: datasheet/thd_gm.png

THD against Gm from the real-number model at tt, at the release common mode, for 0.2 to
1.0 Vpp differential at 1 MHz (``make thd-sweep``, then ``make datasheet-plots``). The
model's own THD at 40 uS and 1.0 Vpp is -76.0 dBc at tt, against -73.6 dBc from the thd
bench's transistor run with the common mode 0.1 V higher. Only the model carries this sweep.

.. image:: healm_core_layout.png

The drawn signal core, generated by ``make layout-png`` (Signal core layout).
