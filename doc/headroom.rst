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
     - 0.479
     - 0.468
     - 0.486
     - sink stack below it
   * - X sink, between bottom device and cascode
     - 0.210
     - 0.181
     - 0.247
     - bottom device's VDSAT
   * - Follower gate, main / replica A
     - 1.241 / 1.350
     - 1.276 / 1.387
     - 1.193 / 1.300
     - VDD - 0.3 V with 0.12 V of signal
   * - VDD - node D, main
     - 0.484
     - 0.530
     - 0.403
     - node-D source's VSD
   * - Node D, main / replica A
     - 1.316 / 1.263
     - 1.090 / 1.047
     - 1.577 / 1.513
     - follower gate - VTN for M1 in saturation
   * - MI gate / MO gate / MO gate, replica A
     - 0.784 / 0.709 / 0.689
     - 0.470 / 0.397 / 0.381
     - 1.154 / 1.070 / 1.047
     - set by the auto-zero reset
   * - MI VSD / MO VSD / MO VSD, replica A
     - 0.364 / 0.302 / 0.285
     - 0.294 / 0.233 / 0.219
     - 0.410 / 0.341 / 0.323
     - mirror device's VDSAT
   * - MO VDSAT / MO VSD - VDSAT, replica A
     - 0.148 / 0.137
     - 0.134 / 0.085
     - 0.170 / 0.153
     - triode, where the tuning loop latches
   * - E / VE0
     - 0.996 / 0.997
     - 0.984 / 0.997
     - 0.995 / 0.996
     - OTA input window 0.92 to 1.35 V
   * - EB (replica B output diode)
     - 0.647
     - 0.707
     - 0.582
     - replica B cascode
   * - VF1 / VF2
     - 0.716 / 0.595
     - 0.421 / 0.298
     - 1.061 / 0.925
     - OTA output range
   * - PC / PB / NB / NC
     - 0.330 / 0.604 / 0.719 / 0.956
     - 0.107 / 0.331 / 0.758 / 0.967
     - 0.636 / 0.919 / 0.675 / 0.950
     - bias lines
   * - VFOL
     - 1.239
     - 1.275
     - 1.189
     - follower reset level

The tightest points are at ss_cold. MO in replica A has 0.22 V across it at about
170 uA, 0.085 V over the kit model's VDSAT for one unit, and PC is already 0.11 V above
VSS. VF2 sits about 0.09 V above the OTA's output floor, which the tuning block bench puts
near 0.21 V there (VF2 with E held at 0.92 V, ``make -j3 blocks``). E is 13 mV under VE0
there, about 0.8 % of 4 ITUN through R_E. X sits near 0.47 V at every corner, where the
X sink's cascode keeps 0.24 to 0.29 V.
The same figures at the crossings of the supply and temperature ranges are in
Crossings of the supply and temperature ranges, section Tuning loop latch.
