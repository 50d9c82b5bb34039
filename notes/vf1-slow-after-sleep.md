# VF1 still moving after release

Whole circuit at tt, ITUN 10 uA, first cut of healm_tune.

VF1 came out of SLEEP at 1.33 V and needed until 1.8 us after PD fell to reach 0.78 V. Release is at 0.53 us, so the mirror input gates were released with VF1 still moving. Node D rose 90 mV to follow it, which took the node-D source down to 0.33 V of headroom.

Cause: VF1 was one dummy of the OTA load at 1.2 uA, pulling about 4 pF (CH through its reset switch and every VF1 plate) down by 0.55 V.

Fix: eight dummies in parallel at the same current density. VF1 settles by 0.4 us after PD falls, inside RESET, and the OTA still balances at VF2 = VF1.
