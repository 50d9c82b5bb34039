# Healm

Healm is a power-gated, replica-tuned transconductor macro in SKY130 for continuous-time Gm-C filters. Two floating-gate (FG) source followers attenuate each input by a = 0.4 and drive two second-generation current conveyors that hold R = 20 kOhm between their X nodes. FG pfet mirrors in moderate inversion copy the conveyor currents to the outputs with gain K, so Gm = 2Ka/R = 40 uS x K. A replica pair stepped by VT = 250 mV sets K through VF2 until Gm = ITUN / VT, which gives 20, 40 or 80 uS for ITUN of 5, 10 or 20 uA without trimming. A 10 MHz sequencer sleeps the macro on PD and wakes it through floating-gate reset, loop release and READY.

```
 INP --C1--+-- M1 follower --X1---R/2--+--R/2---X2-- M1 follower --+--C1-- INN
           |        node D1            CT           node D2         |
           |   MI1 / MO1 (FG, VF1 / VF2)       MI2 / MO2 (FG, VF1 / VF2)
           |        |                                   |
           |      OUTP (K iR)                         OUTN (-K iR)
 TUNP/TUNN --plate switches-- replica A --XA--R/4--XB-- replica B
                                  |                        |
                                  E <---- 1:1 nfet mirror -+      4 x ITUN sunk from E
 E --R_E-- VE0      OTA integrates E - VE0 onto CH = VF2      VF1 from the OTA's load dummy
 VREF --> bias (IB = VREF / R_B, VFOL, VE0)      PD, CLK --> sequencer --> resets, TUNE, READY
```

## Results

Every figure is from the schematic: transistors with junction areas and estimated wire loads, the sequencer as synthesised kit cells, and no layout yet. They come from `signoff run signoff/healm.toml` inside `.ci/run` on a fresh clone of these sources (34.5 minutes on 8 cores for the whole of CI, over its 30-minute target: see signoff/pending and the notes on CI time). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low). The specification's mismatch rows take 10 fixed seeds at tt; the project adds gm_20_mismatch_ss_cold, the same 10 seeds at ss_cold. The rows marked "extracted core" in the specification are judged on the schematic until the drawn core replaces it in signoff/healm.toml. The table predates the drawn core: its runs had the estimated wire loads that the core's netlists no longer carry.

| Row | Limit | Least | Greatest | Worst at | Status |
|---|---|---|---|---|---|
| function_tt: Gm at ITUN 10 uA | 36 to 44 uS | 41.25 | 41.25 | tt, 10 uA | met |
| function: Gm at ITUN 10 uA, every corner | 36 to 44 uS | 40.8 | 42.87 | ff_hot, 10 uA | met |
| gm_20 | 18 to 22 uS | 20.49 | 21.5 | ff_hot, 5 uA | met |
| gm_40 | 36 to 44 uS | 40.8 | 42.87 | ff_hot, 10 uA | met |
| gm_80 | 72 to 88 uS | 80.09 | 85.38 | ff_hot, 20 uA | met |
| gm_20_mismatch (10 seeds, tt) | 18 to 22 uS | 20.08 | 21.58 | tt, 5 uA sample 7 | met |
| gm_40_mismatch (10 seeds, tt) | 36 to 44 uS | 40.08 | 43 | tt, 10 uA sample 7 | met |
| gm_80_mismatch (10 seeds, tt) | 72 to 88 uS | 79.75 | 85.18 | tt, 20 uA sample 7 | met |
| gm_20_mismatch_ss_cold (project row, 10 seeds, ss_cold) | 18 to 22 uS | 19.75 | 21.52 | ss_cold, 5 uA sample 7 | met |
| bandwidth_80 | at least 25 MHz | 102.5 | 141.3 | ff_hot, 20 uA | met |
| bandwidth_80_stretch | at least 50 MHz | 102.5 | 141.3 | ff_hot, 20 uA | met (stretch) |
| thd_40 | at most -45 dBc | -75.5 | -50.81 | ff_hot, 10 uA | met |
| thd_40_stretch | at most -55 dBc | -75.5 | -50.81 | ff_hot, 10 uA | missed (stretch) |
| wake_up | at most 3 us | 0.852 | 1.413 | ff_hot, 5 uA | met |
| drift (ff_hot) | at most 5 % | 0.02721 | 0.02742 | ff_hot, 20 uA | met |
| supply_power_down (ff_hot) | at most 20 uA | 1.071 | 1.071 | ff_hot | met |
| supply_active (tt, 40 uS) | at most 1.8 mA | 1.07 | 1.07 | tt, 10 uA | met |
| stability_bias | at most 10 % | 0 | 0.002012 | tt | met |
| stability_tuning | at most 10 % | 0.0003364 | 0.001464 | ff_hot | met |
| stability_conveyor | at most 10 % | 6.105e-05 | 0.0001759 | ff_hot | met |
| model_gm, logic_*, flow_* | | | | | not built yet (signoff/pending) |

The mismatch rows carry the least margin. Without mismatch the main pair sits 0.1 % to 7.5 % above ITUN / VT over the corners (41.25 uS at tt for 40 uS, most at ff_hot), and 100 seeds at 40 uS and tt (`make review-r2`) give a sigma of 1.62 %, over the 1.3 % budget of the plan, with 39.78 to 43.05 uS. At ss_cold the mirrors sit in weak inversion and the spread there is about 2.8 % sigma (notes on ss_cold mismatch). The open-loop VF2 sweep (`make review-r1`) shows at tt the replica's mirror ratio within 0.92 % of the main pair's from 14 to 101 uS, so at tt the excess does not come from the replica's reading of K.

## Commands

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer netlist, wakes the whole circuit through the sequencer at tt and prints its Gm, READY time, VF2 and E |
| `make test` | the project's tests: measurement scripts (pytest) and sequencer logic (Icarus on RTL and gates, ngspice on the transistor netlist). `.ci/run` calls it as `make -j4 test` |

`make layout` draws the signal core from layout/healm_core.tcl into build/layout/, and `signoff run signoff/healm_core.toml` checks its DRC, LVS and extraction and runs the core's own row (doc/layout.rst). `make signoff` runs `signoff run signoff/healm.toml`, every bench at every corner. `make cpu-times` records the CPU time of each bench at tt. The design-review runs too long for CI are make targets whose results doc/design_review.rst records: `make review-r1` (open-loop VF2 sweep), `make review-r2` (100 mismatch seeds, sigma of Gm), `make review-r3` (50 mV differential at release, every corner) and `make review-r5` (wake-up after 50 us of SLEEP, every corner).

Two more runs stay out of CI. `make -j3 blocks` runs the bias and tuning block benches (tests/blocks/) at the three corners and prints their figures. `make -j3 crossings` runs the gm, headroom and both block benches at the crossings of the specification's supply and temperature ranges, from benches/crossings.toml, and prints the table recorded in Crossings of the supply and temperature ranges (doc/).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the sign-off command. It runs the benches at each corner and mismatch sample and holds each figure to the specification's rows. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means everything failing is listed in signoff/pending |
| ngspice 45 | every bench, with the SKY130 models from $PDK_ROOT |
| Yosys | synthesis of the sequencer onto sky130_fd_sc_hd |
| Icarus Verilog | the sequencer's logic tests |
| Python 3 with numpy and pytest | measurement scripts and their tests |
| tclsh | the sequencer's SPICE netlist writer |
| Magic 8.3 | the core's layout, with the kit's device generators |
| KLayout (Python module) | the layout picture in doc/ |

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file: healm_conveyor, healm_core, healm_bias, healm_tune, healm_top |
| layout/ | the Magic script that draws the signal core |
| rtl/ | the sequencer, healm_seq.sv |
| benches/ | ngspice decks for every row (func, gm, bw, thd, wake, drift, ipd, iact, stab), the headroom and design-review decks (vf2_sweep, release, wake_sleep), a shared harness, and the configurations of the block benches and the crossings, which CI does not run |
| scripts/ | Gm, bandwidth, THD, settling and drift measurements, synthesis and netlist scripts, the layout picture and a wiring-capacitance summary of extracted nets |
| tests/ | script tests, logic tests, block benches, planted faults |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | circuit notes, core layout, design review table, headroom, crossings and CPU time |
| notes/ | one note for each design failure met, with its cause and fix |

## Status

What is not met or not built yet is listed in signoff/pending, which CI prints. The core is drawn but signoff/healm.toml still simulates its schematic, the real-number model and the sequencer's own bench and flow are not built, so their rows stand there.
