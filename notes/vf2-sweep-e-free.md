# Open-loop VF2 sweep read the replica low near 80 uS

Bench: benches/vf2_sweep.sp (`make review-r1`, design review R1, schematic, tt). VF2 is
forced to VF1 + dv, and the bench compares the main pair's incremental mirror ratio with
the ratio that the replica measures and with the DC ratio that the first plan compared.

First run: from 14 to 61 uS the replica agreed with the main pair within 0.2 %, but at
74 uS it read 5 % low, at 88 uS 15 % low and at 101 uS 26 % low.

Cause: the bench, not the circuit. With the loop open, node E is no longer held at VE0:
replica A's output current minus replica B's copy and 4 ITUN flowed into R_E, and at the
large-K end E ran up towards VDD, which took replica A's output cascode out of saturation.
In the closed loop E sits within 1 mV of VE0 at tt (headroom bench).

Fix: the bench holds E at VE0 with a source, as the loop does. The replica then agrees
with the main pair within 0.92 % over the whole sweep (14 to 101 uS), against a DC ratio
11 % low to 50 % high:

| dv (V) | Gm (uS) | k_rep / k_main | k_dc / k_main |
|---|---|---|---|
| +0.20 | 14.3 | 0.999 | 0.894 |
| 0.00 | 48.4 | 1.000 | 1.071 |
| -0.10 | 74.2 | 1.005 | 1.252 |
| -0.20 | 101.1 | 1.009 | 1.502 |
