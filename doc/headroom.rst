Headroom at READY
=================

The table is read from the headroom bench (benches/headroom.sp, ``make -j3 headroom``)
on the schematic, with ITUN = 20 uA, the largest mirror currents, about 0.1 us after
READY with both inputs at mid-supply. Voltages are to VSS unless the row says
otherwise. "Replica A" rows are the stepped replica conveyor, which carries the
largest mirror current in the macro.

.. list-table::
   :header-rows: 1

   * - Node or stack
     - tt
     - ss_cold
     - ff_hot
     - What it must stay clear of
   * - VDD
     - 1.80
     - 1.62
     - 1.98
     -
   * - X, main pair
     - 0.391
     - 0.387
     - 0.398
     - sink stack below it
   * - X sink, between bottom device and cascode
     - 0.208
     - 0.179
     - 0.243
     - bottom device's VDSAT
   * - Follower gate, main / replica A
     - 1.135 / 1.243
     - 1.179 / 1.288
     - 1.087 / 1.193
     - VDD - 0.3 V with 0.12 V of signal
   * - VDD - node D, main
     - 0.487
     - 0.538
     - 0.406
     - node-D source's VSD
   * - Node D, main / replica A
     - 1.313 / 1.261
     - 1.082 / 1.040
     - 1.574 / 1.511
     - follower gate - VTN for M1 in saturation
   * - MI gate / MO gate / MO gate, replica A
     - 0.784 / 0.705 / 0.686
     - 0.470 / 0.395 / 0.379
     - 1.154 / 1.066 / 1.044
     - set by the auto-zero reset
   * - MI VSD / MO VSD / MO VSD, replica A
     - 0.365 / 0.299 / 0.283
     - 0.294 / 0.232 / 0.218
     - 0.411 / 0.338 / 0.320
     - mirror device's VDSAT
   * - MO VDSAT / MO VSD - VDSAT, replica A
     - 0.150 / 0.133
     - 0.136 / 0.082
     - 0.172 / 0.148
     - triode, where the tuning loop latches
   * - E / VE0
     - 0.996 / 0.997
     - 0.981 / 0.997
     - 0.995 / 0.996
     - OTA input window 0.92 to 1.35 V
   * - EB (replica B output diode)
     - 0.651
     - 0.709
     - 0.586
     - replica B cascode
   * - VF1 / VF2
     - 0.716 / 0.586
     - 0.421 / 0.291
     - 1.061 / 0.914
     - OTA output range
   * - PC / PB / NB / NC
     - 0.330 / 0.604 / 0.719 / 0.956
     - 0.107 / 0.331 / 0.758 / 0.967
     - 0.636 / 0.919 / 0.675 / 0.950
     - bias lines
   * - VFOL
     - 1.131
     - 1.173
     - 1.080
     - follower reset level

The tightest points are at ss_cold. MO in replica A has 0.22 V across it at about
170 uA, 0.08 V over the kit model's VDSAT for one unit, and PC is already 0.11 V above
VSS. VF2 sits 0.08 V above the OTA's output floor, which the tuning block bench puts at
0.207 V there (VF2 with E held at 0.92 V, ``make -j3 blocks``). E is 16 mV under VE0
there, about 1 % of 4 ITUN through R_E. X sits at 0.39 V, 0.01 V under its design level.
The same figures at the crossings of the supply and temperature ranges are in
Crossings of the supply and temperature ranges, section Tuning loop latch.
