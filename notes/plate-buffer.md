# Plate buffer for a refresh: the range of VF2

A refresh must reset the FGO gates with their plates where they sat at the wake-up reset (VF1)
and return them to the tuned VF2 afterwards, while CH holds VF2 (review R12). The plan puts a
unity-gain buffer between CH and the FGO plates, with its input switched between VF2 and VF1
so that its offset is the same in both states. A first cut was built and tested on scratch
decks and not merged, for the reason below.

VF2 and VF1 after READY, func stimulus, no mismatch:

| Target | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 uS | 0.874 V | 0.527 V | 1.263 V |
| 40 uS | 0.757 V | 0.430 V | 1.119 V |
| 80 uS | 0.595 V | 0.285 V | 0.926 V |
| VF1 | 0.716 V | 0.421 V | 1.061 V |

The stab bench's ITUN step takes VF2 down to 0.255 V at ss_cold. A pfet_01v8 input pair with its
bulk on its source stops near 0.3 V at ss_cold, an nfet_01v8 pair starts near 0.75 V, and a
complementary input of the two leaves the gap between them open. The first cut used a pair of
low-threshold pfets, which followed the whole range (gain above 0.9 from 0.28 V at ss_cold) and
met every row it was run against, but the macro is built from nfet_01v8 and pfet_01v8 alone.
Open: a buffer of those two that reaches 0.25 V at ss_cold and 1.27 V at ff_hot, or a plate
scheme that needs no buffer there.

Two findings of the first cut that stand whatever the buffer:

- Switching the OTA's tail off to hold CH let the OTA's mirror gate drift and keep charging CH:
  VF2 moved +10.8 mV over a 1.5 us hold and kicked -4.8 mV when the hold ended. A T-switch
  between the OTA and CH, its middle resting on the plate buffer's output, held VF2 within
  0.04 mV over 1.5 us at every corner (tuning block bench, schematic).
- The buffer's switched input node shares its charge with CH when the isolation ends, about
  0.26 % of VF2 - VF1 (-0.16 mV at ff_hot and 40 uS), which the loop removes after the hold.
