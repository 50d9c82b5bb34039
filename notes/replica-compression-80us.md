# Replica reads K low near the 80 uS target

Seen in the open-loop VF2 sweep (`make review-r1`, benches/vf2_sweep.sp, schematic, tt).
VF2 is forced to VF1 + dv and the bench compares, from the unit device currents, the
main pair's incremental mirror ratio with the ratio that the replica measures and with
the DC ratio that the first plan compared.

| dv (V) | Gm (uS) | k_main | k_rep / k_main | k_dc / k_main |
|---|---|---|---|---|
| +0.20 | 14.3 | 0.394 | 1.000 | 0.894 |
| +0.10 | 27.9 | 0.767 | 0.999 | 0.955 |
| 0.00 | 48.4 | 1.334 | 1.000 | 1.071 |
| -0.05 | 60.9 | 1.677 | 0.999 | 1.153 |
| -0.10 | 74.2 | 2.044 | 0.949 | 1.252 |
| -0.20 | 101.1 | 2.784 | 0.742 | 1.503 |

From 14 uS to 61 uS the replica's reading agrees with the main pair within 0.2 %, which is
what design review R1 asked of it; the DC ratio would have been 11 % low to 15 % high there.
Above about 65 uS the replica falls behind: at the 80 uS target it reads K about 5 % low, so
the loop sets Gm about 5 % high. That is the systematic excess seen in row gm_80 (about
84 uS at tt).

Cause: replica A's MO carries K (IB + iR), about 2 x 70 uA at the 80 uS target, with about
0.28 V across it at tt, set by the output cascode gate PC. At that current it leaves
saturation before the main pair's MO (K IB), so the replica's difference current compresses.

Not fixed yet; gm_80 and gm_80_mismatch are met. The ways out are more VSD for MO (a lower PC,
which ss_cold does not allow: PC already sits 0.11 V above VSS there), or a smaller replica
swing iR / IB (the replica's R/4 and VT are fixed by the architecture).
