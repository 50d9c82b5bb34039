# Main pair and replica disagreed at ss_cold and ff_hot

Whole circuit, ITUN 10 uA, after the first mismatch fixes. Gm came out at 41.8 uS at tt, 45.2 uS at ss_cold and 48.5 uS at ff_hot, and at ff_hot with ITUN 20 uA the loop ran VF2 to 0.06 V and stuck. Splitting each case into the attenuation (X swing over input swing) and the mirror gain (output current over resistor current) showed where the pairs parted.

Causes and fixes, in the order they were found:

1. At ss_cold the follower gates reached only 1.006 V against a VFOL of 1.118 V by release. Both halves of the reset transmission gate are barely on at 1.1 V there, and X sat at 0.24 V with the X sink's cascode in triode. The pfet half went from W = 1 um to W = 4 um, and Gm at ss_cold came to 41.1 uS.
2. With the X sink's cascode near triode, the sink's conductance adds g X to MI's current. X swings four times more per unit of resistor current in the main pair than in the replica, so the main pair gains (1 + gR/2) / (1 + gR/8). The X level went from 0.35 V to 0.40 V (follower replica on 0.4 R), and the ff_hot error fell from 11 % to 5 % in K.
3. At ff_hot node D sat 0.56 V above the MI gate through the body-affected reset follower, leaving the node-D source 0.29 V. The reset follower now has its bulk on its source in a p-well of its own, and CF grew from 0.35 pF to 0.5 pF so that less VF2 swing is needed.

4. At ss_cold and 20 uA, E still sat 54 mV under VE0 with VF2 at the OTA's output floor near 0.23 V, and a 10 % ITUN step ran VF2 to 0 V. MO had only 0.18 V across it at 2.4 x 70 uA. The mirrors went from six to eight units with W = 120 um cascodes and CF from 0.5 pF to 0.7 pF. The same step now moves VF2 from 0.306 V to 0.278 V and settles. The node-D compensation capacitor (0.1 pF) was added in the same round, for a 10.2 % overshoot of the conveyor loop at ss_cold.

After these the full run gives Gm at 10 uA of 41.27 uS (tt), 40.88 uS (ss_cold) and 42.90 uS (ff_hot).
