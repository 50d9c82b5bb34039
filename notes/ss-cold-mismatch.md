# Gm over mismatch at 20 uS missed at ss_cold

The second review of the plan asked for the 20 uS mismatch samples at ss_cold as well as at
tt (doc/design_review.rst, S1). The run is `signoff sim signoff/healm.toml gm --corner ss_cold
--samples 10 --at itun=5u`, schematic, fixed seeds 1 to 10; the row is gm_20_mismatch_ss_cold
in signoff/healm.toml.

| Attempt | Change | Gm at the 20 uS target, 10 samples | Sigma |
|---|---|---|---|
| 0 | Circuit as it met the tt rows | 16.60 to 32.36 uS, 5 of 10 outside | 4.21 uS |
| 1 | Reset sink gate on NB with its switch in the drain; VF1 and VF2 held at VSS in SLEEP with the VF1 dummies' supply switched off; reset follower bias 4 times wider | 19.12 to 22.07 uS, 1 of 10 outside | 0.95 uS |
| 2 | X sink and node-D source at four times their gate area (160 um2 a device); MI and MO reset switches from W = 0.42 um to 1 um | 19.46 to 21.58 uS, all inside | 0.80 uS |
| 3 | Attempt 2's larger current sources taken back; ITUN diode and its four copies from 8 um2 to 128 um2 each, copies switched at their cascode gates | 19.75 to 21.52 uS, all inside | 0.57 uS |

Cause, attempt 0. At ss_cold the mirror units run in weak inversion, where a millivolt on a
floating gate moves its current by 4 % to 5 %. Two things left millivolts on the gates at
RELEASE, different in each conveyor:

- The reset sink's 2.7 pF gate was charged from NB through a transmission gate that is
  barely on at 1.62 V and -40 C. At RELEASE it was 5 to 20 mV short of NB, a different amount
  in each conveyor, so MO stored its VSG at a reset current that differed by up to 30 %.
- VF1 was still slewing down at 1 V/us at RELEASE, pulled from its SLEEP level near VDD by
  only 10 uA of dummy sinks, and dragged every floating gate through its reset switch. The
  lag across the switch (1 to 5 mV) depends on each switch's threshold.

Fix, attempt 1. The reset sink's gate is NB and its switch is in its drain, so it carries its
full current from the start of RESET. VF1 and VF2 are pulled to VSS in SLEEP, the dummies'
supply is switched off there, and at RESET the dummies pull VF1 up with a large overdrive,
the fast direction. That moved the MI gate up by 0.2 V at the start of RESET, which only the
reset follower's bias can pull back down; at 1.5 uA it was still 0.2 V high at RELEASE, the
conveyor loop released out of balance and the nominal Gm doubled (41 uS at the 20 uS
target), so the bias device went from W = 1 um to 4 um.

Attempt 2. In weak inversion K follows the ratio of MO's reset current to MI's current one
for one, and MI carries 2 IB - IB from the X sink and the node-D source, which at 20 and
40 um2 gave about 2 % sigma in each conveyor. Four times the area halves it. The wider reset
switches halve the lag that a drag current leaves across them at RELEASE.

Attempt 2 was taken back. The sources went from L = 1 um to 2 um at the same W/L, and the
bias block's NB and PB devices, which they copy, stayed at L = 1 um: at the same gate voltage
the two lengths carry different currents, so IB in the conveyors moved, the reset point of K
moved with it, and at ss_cold and 80 uS VF2 needed to go below the OTA's output floor (the
headroom bench read VF2 = 7 mV and E 0.41 V under VE0). Moving every copy in the bias block
to L = 2 um as well would have shifted every bias line at once, so the sources stay copies at
L = 1 um, and the larger area waits for the drawn core, where common-centroid units can give
it at the same L.

Attempt 3. The ITUN diode and its four copies carry ITUN straight into the comparison with
2 K iR, and at 5 uA and ss_cold they sit in weak inversion: at W = 8 um, L = 1 um the four
copies against the diode gave about 4 % sigma on their own. At W = 32 um, L = 4 um (same
W/L, sixteen times the area) that term is a quarter. The copies' gates now stay on ITUN and
TUNE switches their small cascode gates, because charging 4.4 pF of copy gates from the ITUN
diode at TUNE would have slowed the wake-up.

What remains, about 2.8 % sigma: the X sink and node-D source of each conveyor (K follows
MI's current one for one in weak inversion, and replica A against B counts 1.9 times), the
tuning OTA's offset over R_E, and the replica followers' VGS. The row is met on the schematic
with all ten samples inside, the highest 0.48 uS under its upper limit.
