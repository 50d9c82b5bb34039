# Gm over mismatch missed at 20 uS

Rows gm_20_mismatch and gm_40_mismatch, typical corner, fixed-seed mismatch samples. Four attempts were recorded before the rows were met.

| Attempt | Change | Samples | Gm at the 20 uS target | Spread of E |
|---|---|---|---|---|
| 1 | First cut | 10 (signoff run) | 17.96 to 23.74 uS, 4 of 10 outside | not logged |
| 2 | Follower M1 to 72 um2, MO reset sink to 320 um2, EB mirror to 320 um2 | 8 (signoff sim --samples 8) | 18.37 to 23.85 uS, sigma 1.87 uS | sigma 24.5 mV |
| 3 | Tuning OTA tails, pair and loads at four times their area | 8 | 19.23 to 22.45 uS, sigma 1.01 uS | sigma 11.8 mV |
| 4 | One shared OTA tail instead of degenerated split tails, CH from 2 pF to 6 pF | 8 | 20.19 to 22.24 uS, sigma 0.69 uS | sigma 4.95 mV |

Cause: the largest term was the tuning OTA's offset. Any offset between E and VE0 puts Vos / R_E into the comparison with 4 ITUN, which is 20 uA at the 20 uS target, so one millivolt is 0.3 % of Gm. With split tails and source degeneration, the tails' current mismatch divided by the degenerated gm gave about 25 mV. After that come the replica followers' VGS mismatch against a VT (a = 0.4 of 250 mV), the reset sinks that set MO's current at release, and the ITUN and EB mirrors.

After the corner fixes (notes on the corners) and the reset and ITUN mirror fixes (notes on
ss_cold mismatch) the CI run gives 20.08 to 21.58 uS at 20 uS, 40.08 to 43.00 uS at 40 uS and
79.75 to 85.18 uS at 80 uS, all inside their rows. The margin is thin because the main pair
also sits about 3 % above ITUN / VT at tt.

A larger step in accuracy would come from chopping the replica comparison: step plate A between TUNN and TUNP every clock and swap the OTA inputs with it, so that every offset before the OTA and the OTA's own cancels. It needs the sequencer to keep clocking during TUNE and to hold CH at READY.
