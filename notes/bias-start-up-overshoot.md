# Follower gates reset too high at ff, 1.62 V, 125 C with R high

Crossings run (`make -j3 crossings`, schematic), after the follower cascode and the long
node-D sources went in. At ff, 1.62 V, 125 C with R and C high, Gm came out at 21.85,
43.71 and 87.08 uS for the three targets, 9 % above ITUN / VT and close to every upper
limit. The headroom bench read the follower gate at 1.42 V against a VFOL of 1.16 V, with
X at 0.69 V instead of 0.5 V.

Cause: the bias loop had not settled at RELEASE. The start-up pull lifts NB to 0.8 V before
the PB line, now four times heavier with the W = 80 um, L = 2 um node-D sources, pulls its
sense copy on, so IB overshoots by 50 %. The VREF amplifier then pulls NB back down with its
tail current only, about 5 uA into some 15 pF of NB gates, and at this crossing the follower
replica's gate was still 0.28 V high when the follower gates were released onto VFOL.

| Attempt | Change | Follower replica gate at RELEASE, over its final value | X at READY |
|---|---|---|---|
| 0 | As found | +0.27 V | 0.69 V |
| 1 | Start-up pull-ups four times weaker | +0.27 V | 0.69 V |
| 2 | VREF amplifier tails from W = 2 um to 6 um | +0.03 V | 0.49 V |
| 3 | Attempt 2 and one more RESET clock (TUNE one clock shorter, READY unchanged) | +0.001 V | 0.47 V |

Figures from one wake-up at that crossing with the follower gates, VFOL, NB, PB and the
VREF copy saved (schematic, ITUN 10 uA). Attempt 3 settled the bias but not the amplifier:
at W = 6 um the tails left it short of gain at ss_cold, where the stab bench read the VREF
copy 3.5 % low and a 5 % VREF step moved it by 2.4 %.

| Attempt | Change | Follower replica gate at RELEASE, over its final value | X at READY |
|---|---|---|---|
| 4 | Node-D sources, PB diode and its copies back to W = 40 um, L = 1 um, tails back to W = 2 um, one more RESET clock | +0.007 V | 0.48 V |
| 5 | As 4 with the sources at W = 60 um, L = 1.5 um | +0.023 V | 0.50 V |

Attempt 4 is kept. The stab bench then reads the VREF copy at 0.992 V at ss_cold and the
bias loop's overshoot is 0. The systematic Gm error goes back to attempt 2 of the notes on
the systematic Gm error.

RELEASE also kicks NB down by about 60 mV for 0.1 us, through the reset switches that open
in the drains of the NB-gated reset sinks. The floating gates are already open then, so the
kick only adds to the settling that the wake-up row measures.
