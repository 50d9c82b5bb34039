Crossings of the supply and temperature ranges
==============================================

The three locked corners move everything together. ss_cold has slow transistors at
1.62 V and -40 C with R and C high, ff_hot has fast transistors at 1.98 V and 125 C
with R and C low. The specification's ranges (1.62 to 1.98 V, -40 to 125 C) also allow
the crossings below, where transistors, passives, supply and temperature pull against
each other. We run each block's shortest bench once at each of them, outside CI.

.. list-table:: Crossings (benches/crossings.toml)
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD (V)
     - Temperature (C)
     - R and C
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 125
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 125
     - low
   * - ff_hot_low_vdd_rc_high
     - ff
     - 1.62
     - 125
     - high
   * - ff_cold_rc_high
     - ff
     - 1.98
     - -40
     - high

benches/crossings.toml includes the project's sign-off configuration and the block
benches (benches/blocks.toml) and adds the five corners. It sits outside signoff/, so CI
does not run it. ``make -j3 crossings`` runs at each crossing the gm bench at ITUN 5, 10
and 20 uA (rows gm_20, gm_40 and gm_80, judged by ``signoff sim``), the headroom bench
at ITUN 20 uA, and the bias and tuning block benches, 25 runs of one ngspice thread
each, and prints the summary it writes to build/crossings/summary.md. 

The gm runs simulate the drawn core's C-only extraction with the other blocks as
schematics. The headroom bench and the block benches run on the schematic, because they
read device figures by their schematic names or hold one block alone. Every table comes
from one run of ``make -j3 crossings`` on the circuit as it stands, unless a row names
another run.

Whole circuit
-------------

Gm is read as in the gm rows, without mismatch. READY is counted from PD's fall. The
headroom columns are read at READY with ITUN = 20 uA, where the mirrors carry their
largest currents. "MO" is the mirror output of replica A, and VDSAT is the kit model's
value for one of its units. The OTA floor is the tuning block bench's VF2 with E held at
0.92 V, the low end of the OTA's input window, at the same crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gm at ITUN 5 uA (uS)
     - Gm at ITUN 10 uA (uS)
     - Gm at ITUN 20 uA (uS)
     - READY (us)
     - MO VSD, replica A (V)
     - MO VSD - VDSAT (V)
     - VF2 (V)
     - VF2 above OTA floor (V)
     - E - VE0 (mV)
   * - ss_cold_rc_low
     - 20.23 met
     - 40.27 met
     - 79.07 met
     - 2.026
     - 0.230
     - 0.097
     - 0.314
     - 0.113
     - -7.4
   * - ss_hot_rc_low
     - 20.71 met
     - 41.24 met
     - 82.05 met
     - 2.026
     - 0.304
     - 0.129
     - 0.529
     - 0.226
     - -1.9
   * - ff_hot_low_vdd
     - 20.59 met
     - 41.02 met
     - 81.65 met
     - 2.026
     - 0.307
     - 0.136
     - 0.557
     - 0.230
     - -1.8
   * - ff_hot_low_vdd_rc_high
     - 20.43 met
     - 40.73 met
     - 81.21 met
     - 2.026
     - 0.276
     - 0.105
     - 0.535
     - 0.201
     - -2.5
   * - ff_cold_rc_high
     - 20.16 met
     - 40.19 met
     - 79.66 met
     - 2.026
     - 0.268
     - 0.138
     - 0.687
     - 0.453
     - -0.6

Every crossing wakes, tunes and reaches READY on the sequencer's count, and every Gm row
is met. Gm runs highest at the hot crossings, +3.6 % at 20 uS and +2.6 % at 80 uS at
ss, 1.62 V, 125 C with R low, over the 2 % aim for the systematic error (signoff/pending,
notes on the systematic Gm error). An earlier run of the same target, before the follower
cascode and the higher X level, missed gm_20 there at 22.02 uS, and at ff, 1.62 V, 125 C
with R high it read 9 % high at all three targets until the bias was made to settle
before RELEASE (notes on the bias start-up overshoot).

Block benches
-------------

The block benches hold healm_bias and healm_tune on their own (tests/blocks/). The
tuning block bench drives E from a behavioural stand-in of the core, in which K falls
by 1/e for every 0.216 V of VF2 above VF1, so its VF2 is not the whole circuit's.
``make -j3 blocks`` runs both benches at the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - IB (uA)
     - X sink VDS - VDSAT (V)
     - MO VSD at 196 uA (V)
     - MO cascode margin at 196 uA (V)
     - VFOL (V)
     - K at ITUN 20 uA
     - E - VE0 at ITUN 20 uA (mV)
     - OTA gain
     - OTA output floor (V)
   * - ss_cold_rc_low
     - 59.56
     - 0.083
     - 0.234
     - 0.143
     - 1.284
     - 1.952
     - -28.1
     - 198
     - 0.201
   * - ss_hot_rc_low
     - 55.23
     - 0.070
     - 0.306
     - 0.022
     - 1.213
     - 1.999
     - -1.8
     - 178
     - 0.303
   * - ff_hot_low_vdd
     - 54.42
     - 0.053
     - 0.313
     - 0.019
     - 1.179
     - 1.999
     - -2.0
     - 175
     - 0.327
   * - ff_hot_low_vdd_rc_high
     - 40.96
     - 0.043
     - 0.285
     - 0.049
     - 1.161
     - 2.004
     - -1.6
     - 180
     - 0.334
   * - ff_cold_rc_high
     - 44.70
     - 0.054
     - 0.271
     - 0.289
     - 1.254
     - 2.001
     - -0.8
     - 218
     - 0.233

IB moves with the resistor corner, as IB = VREF / R_B must. At 1.62 V and 125 C the
bias bench's output stand-in (eight MO units and the W = 120 um cascode, held at
VDD/2 + 0.3 V) keeps only about 20 mV over VDSAT at 196 uA, so a main output that swings
that high at that current is at the edge of saturation there. Replica A's output sits on
E, near 1.0 V, and does not reach that level.

Tuning loop latch
-----------------

At K near its top (80 uS) MO in replica A carries about 170 uA. If MO leaves
saturation, K stops rising as VF2 falls, the loop's sign reverses and VF2 runs to the
rail and stays there (note Tuning loop ran VF2 to the rail at 80 uS). Nothing in the
circuit recovers from that, so the MO margin is the one to watch.

The headroom columns above give MO's margin at each crossing. At the locked corners
``make -j3 headroom`` (schematic) reads MO's VSD less VDSAT in replica A as 0.137 V at tt,
0.085 V at ss_cold and 0.153 V at ff_hot. The least margin over every corner and crossing
is 0.085 V at ss_cold, and no case comes near a latch. What bounds MO's VSD in the cold
cases is PC, which sits about 0.1 V above VSS at ss_cold and has no room left to lower
the cascode gate. The nearer limit at cold is the OTA floor: VF2 sits 0.11 V above it at
ss_cold_rc_low.
