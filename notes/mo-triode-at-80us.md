# Tuning loop ran VF2 to the rail at 80 uS

Whole circuit at tt, ITUN 20 uA, with four-unit mirrors and W = 40 um output cascodes.

VF2 fell through 0.48 V at 1.8 us and kept going to 0 V, E collapsed to 0.38 V and Gm settled near 37 uS. The output current peaked and then fell while VF2 was still falling.

Cause: at K near 2.4 the mirror output carries about 170 uA. Four units were in strong inversion there and needed about 0.3 V across them, while PC only left 0.17 V below VDD once the W = 40 um cascode's VSG had grown with the current. MO went into triode, K stopped rising with VF2, and the loop's sign reversed.

Fix: six units for MI, MO and the unit mirror, and W = 80 um cascodes on both mirror drains. The same case now settles at 82.9 uS with VF2 at 0.50 V. CF grew from 0.3 pF to 0.35 pF to keep the coupling ratio with the larger gates.

Still open: nothing stops the loop from latching if MO is pushed into triode again (for example by a corner that needs more K). A floor on VF2 would make the failure recoverable.
