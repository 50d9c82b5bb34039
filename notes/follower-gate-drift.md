# Follower-gate drift from the reset switch's junctions

Measured on the extracted core at ff_hot, 40 uS, zero input, from 3 us to 33 us after PD falls
(a scratch deck, later benches/gate_drift.sp): the main follower gates rose 22 mV/ms, the
replica follower gates 21.8 mV/ms, the mirror gates fell 0.2 to 0.6 mV/ms.

Cause: the follower gate G is floating after RELEASE, and the only junctions on it are the
drains of its reset switch. In the kit's models at 125 C, the pfet's p+ drain leaks 7.3 pA per
um of perimeter (its gate edge excluded) into its n-well at VDD, and the nfet's n+ drain 16.2
pA per um2 and 4.5 pA per um of perimeter into the substrate; neither depends on the process
corner or, at these reverse biases, on the voltage. With the pfet at W = 4 um and the nfet at
W = 1 um, 33 pA flowed in and 12 pA out, 21 pA net on about 0.95 pF. At 27 C both are below
the simulator's gmin currents (1 pA per junction volt).

Fix: the nfet half of the switch widened from 1 um to 2.9 um, so that its drain leaks what the
pfet's does. The two scale alike with temperature (their ratio is 1.42 at 60 C and 1.60 at 125
C), so the balance holds over temperature, and both come from the same junction models at
every process corner. The wider nfet also makes the switch's charge injection more nearly
cancel. Runs (extracted core, 40 uS, gate drift from 3 to 33 us):

| nfet W | ff_hot main G | ff_hot replica G | tt main G |
|---|---|---|---|
| 1 um | +22 mV/ms | +21.8 mV/ms | not run |
| 3.3 um | -4.7 mV/ms | -5.0 mV/ms | not run |
| 2.9 um | -0.1 mV/ms | -0.33 mV/ms | -0.67 mV/ms (gmin) |

The func deck at 2.9 um reads 40.2501 uS at tt, 40.1084 uS at ss_cold and 40.7819 uS at ff_hot
against 40.2519, 40.1077 and 40.8436 uS before: the follower gates now release 1.7 mV lower at
ff_hot.

What the balance does not cover: the leakage of two junctions of the same area on neighbouring
devices still mismatches in silicon, which no transient here can show. The periodic refresh
resets the replica follower gates for that reason; the main follower gates hold the input's
zero and rely on the re-zero interval.
