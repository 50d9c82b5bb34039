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
each, and prints the summary it writes to build/crossings/summary.md. One run took
12.8 minutes with three simulations at a time.

Every figure on this page comes from the schematic (transistors with junction areas
and estimated wire loads, the sequencer as synthesised kit cells). The tables come from
that one run of ``make -j3 crossings`` unless a row names another run.

Whole circuit
-------------

Gm is read as in the gm rows. READY is counted from PD's fall. The headroom columns are
read at READY with ITUN = 20 uA, where the mirrors carry their largest currents. "MO"
is the mirror output of replica A, and VDSAT is the kit model's value for one of its
units. The OTA floor is the tuning block bench's VF2 with E held at 0.92 V, the low end
of the OTA's input window, at the same crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gm, 20 uS target (uS)
     - Gm, 40 uS target (uS)
     - Gm, 80 uS target (uS)
     - READY (us)
     - MO VSD (V)
     - MO VSD - VDSAT (V)
     - VF2 (V)
     - VF2 above OTA floor (V)
     - E - VE0 (mV)
   * - Limit
     - 18 to 22
     - 36 to 44
     - 72 to 88
     -
     -
     -
     -
     -
     -
   * - ss_cold_rc_low
     - 20.67
     - 41.17
     - 81.05
     - 2.726
     - 0.228
     - 0.094
     - 0.307
     - 0.106
     - -9.2
   * - ss_hot_rc_low
     - **22.02, missed**
     - 43.88
     - 87.33
     - 2.726
     - 0.303
     - 0.126
     - 0.514
     - 0.211
     - -2.3
   * - ff_hot_low_vdd
     - 21.70
     - 43.26
     - 86.12
     - 2.726
     - 0.304
     - 0.131
     - 0.546
     - 0.218
     - -2.1
   * - ff_hot_low_vdd_rc_high
     - 20.95
     - 41.80
     - 83.34
     - 2.726
     - 0.274
     - 0.101
     - 0.522
     - 0.188
     - -3.0
   * - ff_cold_rc_high
     - 20.47
     - 40.81
     - 80.91
     - 2.726
     - 0.266
     - 0.135
     - 0.680
     - 0.447
     - -0.6

Every crossing wakes, tunes and reaches READY on the sequencer's count. All rows are
met except gm_20 at ss_hot_rc_low, which misses its upper limit by 0.02 uS. The same
crossing gives 87.33 uS at 80 uS, 0.67 uS under its limit. Gm runs high at every hot
crossing and highest where R is low.

Block benches
-------------

The block benches hold healm_bias and healm_tune on their own (tests/blocks/). The
tuning block bench drives E from a behavioural stand-in of the core, in which K falls
by 1/e for every 0.216 V of VF2 above VF1, so its VF2 is not the whole circuit's. The
rows for tt, ss_cold and ff_hot come from ``make -j3 blocks``, which runs both benches at
the locked corners and prints every figure they echo.

.. list-table::
   :header-rows: 1

   * - Corner
     - IB (uA)
     - X sink VDS - VDSAT (V)
     - MO VSD at 196 uA (V)
     - MO cascode margin at 196 uA (V)
     - VFOL (V)
     - K at ITUN 20 uA
     - E - VE0 at ITUN 20 uA (mV)
     - OTA gain
     - OTA floor (V)
   * - tt
     - 49.75
     - 0.068
     - 0.286
     - 0.162
     - 1.131
     - 2.000
     - -1.0
     - 207
     - 0.260
   * - ss_cold
     - 44.84
     - 0.071
     - 0.225
     - 0.153
     - 1.173
     - 1.971
     - -23.4
     - 202
     - 0.207
   * - ff_hot
     - 55.14
     - 0.055
     - 0.329
     - 0.187
     - 1.080
     - 2.001
     - -0.8
     - 202
     - 0.330
   * - ss_cold_rc_low
     - 59.56
     - 0.083
     - 0.234
     - 0.143
     - 1.186
     - 1.952
     - -28.1
     - 198
     - 0.201
   * - ss_hot_rc_low
     - 55.23
     - 0.070
     - 0.306
     - 0.022
     - 1.108
     - 1.999
     - -1.8
     - 178
     - 0.303
   * - ff_hot_low_vdd
     - 54.42
     - 0.053
     - 0.313
     - 0.019
     - 1.073
     - 1.999
     - -2.0
     - 175
     - 0.327
   * - ff_hot_low_vdd_rc_high
     - 40.96
     - 0.043
     - 0.285
     - 0.049
     - 1.054
     - 2.004
     - -1.6
     - 180
     - 0.334
   * - ff_cold_rc_high
     - 44.70
     - 0.054
     - 0.271
     - 0.289
     - 1.146
     - 2.001
     - -0.8
     - 218
     - 0.233

IB moves from 41 to 60 uA with the resistor corner, as IB = VREF / R_B must, and the
X sink's bottom device keeps at least 0.043 V over VDSAT (ff_hot_low_vdd_rc_high). The
output stand-in (eight MO units and the W = 120 um cascode) holds its output at
VDD/2 + 0.3 V, the top of the output swing. At 1.62 V and 125 C its cascode keeps only
19 to 22 mV over VDSAT at 196 uA, so a main output that swings that high at that
current is at the edge of saturation there. Replica A's output sits on E, near 1.0 V,
and does not reach that level.

In the tuning block at the cold crossings the stand-in core asks for VF2 0.15 V under
VF1, close to the OTA floor, and E settles 23 to 28 mV under VE0. The whole circuit
needs less VF2 travel there (VF2 0.106 V above the floor at ss_cold_rc_low) and E stays
within 9.2 mV.

The miss at ss_hot_rc_low
-------------------------

Gm at the 20 uS target follows ITUN / VT times three ratios of the main pair against the
replica: the attenuation from input to X, the MI current drawn per volt of X difference
(with the main R four times the replica's), and the mirror gain K. We read them with the
Gm split bench (benches/gm_split.sp, ``signoff sim benches/crossings.toml gm_split
--corner C --at itun=5u --schematic``, one run each) and the open-loop VF2 sweep
(benches/vf2_sweep.sp, ``signoff sim benches/crossings.toml vf2_sweep --corner C
--schematic``), both on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Attenuation, main / replica
     - MI current per volt of X, main / replica
     - K, main / replica
     - X sink cascode VDS (V)
   * - tt
     - 20.68
     - 1.019
     - 1.013
     - 1.001 (14 uS, ``make review-r1``)
     - 0.183
   * - ff_hot_low_vdd_rc_high
     - 20.95
     - 1.019
     - 1.021
     - 1.002
     - 0.195
   * - ss_hot_rc_low
     - 22.02
     - 1.025
     - 1.061
     - 1.002
     - 0.127

The cascode VDS is X less the X sink's middle node, from the headroom bench at ITUN
20 uA (``make -j3 crossings``, and ``make -j3 headroom`` for tt).

K agrees within 0.2 % near 20 uS at both hot crossings, and the attenuation ratio moves
by 0.6 %. The node that is out is X. In the main pair at ss_hot_rc_low each volt of X
difference draws 6.1 % more MI current than in the replica, against 1.3 % at tt. The X
sink's cascode keeps only 0.127 V between X (0.392 V) and the sink's middle node
(0.266 V) there, because NC sits at 1.019 V against 0.956 V at tt. The cascode's output
conductance then draws a current that grows with X, which MI supplies on top of the
resistor current, and X moves further per unit of resistor current in the main pair
than in the replica. This is the mechanism found at ff_hot in the note Main pair and
replica disagreed at ss_cold and ff_hot (item 2), pushed further. The three largest
excesses at 20 uS come with the three smallest cascode VDS: 22.02 uS at 0.127 V
(ss_hot_rc_low), 21.70 uS at 0.150 V (ff_hot_low_vdd) and 21.5 uS at 0.155 V (ff_hot,
Gm from the sign-off run in the README and VDS from ``make -j3 headroom``). The miss is
listed in signoff/pending and waits for a change to the X sink or to NC in the circuit.

Tuning loop latch
-----------------

At K near its top (80 uS) MO in replica A carries about 170 uA. If MO leaves
saturation, K stops rising as VF2 falls, the loop's sign reverses and VF2 runs to the
rail and stays there (note Tuning loop ran VF2 to the rail at 80 uS). Nothing in the
circuit recovers from that, so the MO margin is the one to watch.

.. list-table:: MO in replica A at READY, ITUN 20 uA
   :header-rows: 1

   * - Corner
     - MO VSD (V)
     - VDSAT (V)
     - Margin (V)
     - Run
   * - tt
     - 0.283
     - 0.150
     - 0.133
     - ``make -j3 headroom``
   * - ss_cold
     - 0.218
     - 0.136
     - 0.082
     - ``make -j3 headroom``
   * - ff_hot
     - 0.320
     - 0.172
     - 0.148
     - ``make -j3 headroom``
   * - least over the crossings (ss_cold_rc_low)
     - 0.228
     - 0.135
     - 0.094
     - ``make -j3 crossings``

The least margin over every corner and crossing is 0.082 V, at the locked ss_cold
corner, and no crossing comes near a latch. At the hot crossings VDSAT rises to about
0.175 V but MO's VSD rises with it, and the margin stays at 0.10 V or more. What bounds
MO's VSD in the cold cases is PC, which sits 0.095 V above VSS at ss_cold_rc_low and has
no room left to lower the cascode gate. The nearer limit at cold is the OTA
floor. VF2 sits 0.08 V above it at ss_cold (0.291 V in ``make -j3 headroom`` against
0.207 V in ``make -j3 blocks``) and 0.106 V above it at ss_cold_rc_low.
