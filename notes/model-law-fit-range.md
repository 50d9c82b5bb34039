# Model K law: the cubic missed the ss_cold sweep's ends

The model bench's first run at ss_cold stopped with "main pair Gm: the cubic misses a level by
1.10 %". The law run steps dv = VF2 - VF1 from -0.30 V to +0.24 V. At ss_cold the main pair's
Gm stops rising near 100 uS (101.6 uS at dv = -0.30 V against 102.1 uS at -0.24 V), because a
stack leaves saturation at K of about 2.3, and no cubic in ln Gm follows that bend together
with the rest of the sweep.

Fix: the laws are now fitted only over the levels within 90 mV of the points where the
replica meets 4 ITUN for 20 and 80 uS (found by log-linear interpolation between levels).
At ss_cold that keeps the seven levels from -0.18 V to +0.18 V, and the cubic then meets every
level within 0.7 %. The model is only valid inside that range, which the model page says.
