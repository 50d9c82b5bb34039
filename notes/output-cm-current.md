# Common-mode output current at zero input

Row output_cm_current holds the common-mode output current at zero input within 2 uA at 20, 40 and 80 uS. The figure is gm.icm_ua, (i(voutp) + i(voutn)) / 2 averaged over the gm bench's two level windows, whose inputs are opposite, and it is positive out of the pins. Every macro on a Gm-C node adds this current to what the filter's common-mode feedback must absorb.

| Attempt | Change | tt 20 / 40 / 80 uS | ss_cold 20 / 40 / 80 uS | ff_hot 20 / 40 / 80 uS |
|---|---|---|---|---|
| 0 | Sinks of K IB from a unit FG mirror reset at IB | +10.43 / +21.55 / +44.90 uA | +9.82 / +20.39 / +41.92 uA | +9.70 / +19.78 / +40.37 uA |
| 1 | The unit mirror's output unit copies MO's path: reset sink, reset switch and switched cascode | +1.02 / +2.26 / not run | not run / not run / -3.65 uA | not run / not run / +5.34 uA |
| 2 | A fifth conveyor, XCQ, is the sink's reference; the unit mirror is gone | +0.01 / -0.01 / -0.06 uA | +0.05 / +0.09 / +0.73 uA | -0.02 / -0.09 / -0.65 uA |

All figures are from the gm bench on the extracted core (`signoff sim signoff/healm.toml gm --corner C --at itun=I --samples 0`).

## Cause

MO stores its VSG at release, diode-connected at its reset sink XRS, and its current at zero input then scales with K. The sinks copied K IB from a unit FG mirror whose output unit was reset with its gate on the input unit's diode, at the DU sink's IB, and whose drain sat on the sink diode. Two things set MO apart from that copy. Both were read on the core bench with VF2 = VF1, schematic.

- XRS is W = 80 um, L = 4 um on NB. It has the W/L of the bias block's W = 20 um, L = 1 um NB device, but at L = 4 um it carries more on the same gate voltage: 85.8 uA against IB = 51.2 uA at tt, 84.6 against 47.0 at ss_cold and 87.2 against 56.4 at ff_hot.
- When the output cascode turns on at release, MO's drain steps from its diode level to about VDD - 0.3 V (0.76 V to 1.46 V at tt). Through MO's overlap onto its floating gate and its drain conductance that takes 14 % off its current at tt, 18 % at ss_cold and 10 % at ff_hot.

At tt MO therefore carried 74.1 uA against a sink of 51.2 uA, and each output sourced 22.9 uA. The difference scales with K.

## Attempt 1

The output unit got its own reset path, copied from MO's: diode-connected through a W = 1 um switch at a copy of XRS with its switch in the drain, and a copy of MO's W = 120 um cascode into the sink diode, its gate switched between PC and VDD like MO's. The input unit's reset switch went to W = 1 um like MI's, since its release charge reaches the output unit's gate through DU as MI's reaches MO's through node D.

In the schematic that balanced the outputs: -0.05, +0.02 and -0.12 uA on the core bench at tt, ss_cold and ff_hot, and +0.40 uA (ss_cold) and -0.67 uA (ff_hot) in the whole circuit at 80 uS. The extracted core left up to 5 uA. In the whole circuit at ff_hot and 80 uS the output unit's floating gate FGK ended 3.9 mV above MO's FGO, and at ss_cold 1.9 mV below it. Their wiring couplings differ: FGO couples 2.50 fF to RST and 0.18 fF to RST_N, FGK 0.58 fF and 0.61 fF, so the edges of RST and RST_N at release alone leave FGK about 2 mV above FGO at tt. MD and MK, VF2, FGI and FGU, and the sink diode DK add smaller terms, and at ss_cold, where one millivolt moves MO's current by about 1.4 %, the sum changed sign. To close the row, every coupling of both unit gates would have had to copy the conveyor's to a fraction of a millivolt.

## Attempt 2

The sink's reference is now a fifth conveyor, XCQ, placed from the same layout cell as the main and replica pairs. Its input sits on VSS and its X is open, so it carries MO's current at zero input: at zero differential input no current flows in R either. Its OUT drives the cascoded sink diode DK, whose copies sink from OUTP and OUTN as before. XCQ extracts within 0.2 fF of XCP on G, FGI, FGO and D, and only the nets outside the cell differ (OUTP, XP and INP against DK, its own X and VSS).

What remains, 0.73 uA at most, is mostly the error of the sink copies against their diode, whose drains sit at VDD/2 and at DK; in the whole-circuit schematic of attempt 1 it was 0.5 to 0.6 uA at 80 uS.

Other figures, extracted core, against the circuit before attempt 1:

| Figure | Before | Attempt 2 |
|---|---|---|
| Gm at 20 uS, three corners | 20.16 to 20.52 uS | 20.15 to 20.49 uS |
| Gm at 40 uS, three corners | 40.14 to 40.90 uS | 40.11 to 40.85 uS |
| Gm at 80 uS, three corners | 78.73 to 81.44 uS | 78.60 to 81.32 uS |
| bw at ff_hot, 80 uS | 74.8 MHz | 77.8 MHz |
| wake at ff_hot, 80 uS | 1.23 us | 1.28 us |
| wake at ss_cold, 20 uS | 2.03 us | 1.25 us |
| Release gate floor at ss_cold, 20 uS | 0.081 V | 0.068 V |
| iact at tt, 40 uS | 1.066 mA | 1.138 mA |
| core_replica_match at tt / ss_cold / ff_hot | -0.62 / -0.27 / -2.14 % | -0.50 / -0.15 / -2.00 % |

The supply current grows by 72 uA at tt and 40 uS, since XCQ draws 2 IB where the unit mirror's input unit drew IB, and its MO carries more than K IB. The release gate floor is lower because XCQ also dips at release and loads the shared bias and control lines there; the floor reads 0.068 V at ss_cold at all three targets, where the row needs 0 V. On the stab bench at ss_cold and ff_hot every overshoot stays below 1.6 % (the VE0 buffer at ff_hot, 1.58 %).

Over mismatch the row is not held, but four fixed-seed samples at tt and 40 uS read -1.19 to +0.30 uA (`--samples 4`), since XCQ's sources and reset sink are drawn apart from the main pair's.
