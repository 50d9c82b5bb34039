# Healm

Healm is a power-gated, replica-tuned transconductor macro in SKY130 for continuous-time Gm-C filters. Two floating-gate (FG) source followers attenuate each input by a = 0.4 and drive two second-generation current conveyors that hold R = 20 kOhm between their X nodes. FG pfet mirrors in moderate inversion copy the conveyor currents to the outputs with gain K, so Gm = 2Ka/R = 40 uS x K. A replica pair stepped by VT = 250 mV sets K through VF2 until Gm = ITUN / VT, which gives 20, 40 or 80 uS for ITUN of 5, 10 or 20 uA without trimming. A 10 MHz sequencer sleeps the macro on PD and wakes it through floating-gate reset, loop release and READY.

The datasheet (doc/datasheet.rst) gives the pins, the tuning law, the wake-up sequence, the operating conditions and every result with the run that made it.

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

The figures come from `signoff run signoff/healm.toml` inside `.ci/run` on a fresh clone with an empty HOME. The signal core is simulated from its drawn layout's C-only extraction (layout/healm_core.tcl) in every bench; the bias and tuning blocks are transistor schematics with junction areas and estimated wire loads, so signoff labels every analog row "met on the schematic" although the core's share of each figure comes from its extraction. The sequencer is co-simulated in the func, gm, bw, thd, drift and stab benches and the model's reference runs (its logic in Icarus through d_cosim, the kit cells that drive its pins as transistors) and is wholly transistors in the wake, ipd and iact benches; rows cosim_match_gm and cosim_match_ready hold the two forms to each other at every corner. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low). The mismatch rows take 10 fixed seeds at each of the three corners, and the project row gm_40_mismatch_ff_hot_30 takes 30 at ff_hot and 40 uS. The table below is still the one from the last CI run that completed, on the circuit before the co-simulated sequencer and the balanced output stage (SIGNOFF PASS, 56.0 minutes). A CI run of the current circuit did not finish within the session that built it. Figures of the current circuit from single runs: cosim_match_gm -0.0069 % and cosim_match_ready -0.12 ns at tt (`signoff sim ... cosim_match --corner tt`); output_cm_current -0.65 to +0.73 uA and gm_20/40/80 20.14 to 20.49, 40.10 to 40.84 and 78.58 to 81.31 uS over the three corners (`signoff sim ... gm --samples 0`); thd_40 -55.36 dBc at ff_hot with the common mode down, -70.56 at tt, -72.00 at ss_cold (`signoff sim ... thd`); all extracted core. build/signoff/healm/spec/table.md of a CI run holds every row.

| Row | Limit | Least | Greatest | Worst at | Status |
|---|---|---|---|---|---|
| function_tt: Gm at ITUN 10 uA | 36 to 44 uS | 40.31 | 40.31 | tt | met |
| function: every corner | 36 to 44 uS | 40.14 | 40.90 | ff_hot | met |
| gm_20 (extracted core) | 18 to 22 uS | 20.16 | 20.52 | ff_hot | met |
| gm_40 (extracted core) | 36 to 44 uS | 40.14 | 40.90 | ff_hot | met |
| gm_80 (extracted core) | 72 to 88 uS | 78.73 | 81.44 | ff_hot | met |
| gm_20_mismatch (10 seeds, 3 corners) | 18 to 22 uS | 19.73 | 21.06 | ff_hot, sample 8 | met |
| gm_40_mismatch (10 seeds, 3 corners) | 36 to 44 uS | 39.34 | 42.02 | ff_hot, sample 8 | met |
| gm_80_mismatch (10 seeds, 3 corners) | 72 to 88 uS | 77.42 | 83.63 | ff_hot, sample 8 | met |
| bandwidth_80 (extracted core) | at least 25 MHz | 74.8 | 113.4 | ff_hot | met |
| bandwidth_80_stretch | at least 50 MHz | 74.8 | 113.4 | ff_hot | met (stretch) |
| thd_40 (extracted core) | at most -45 dBc | -72.0 | -55.3 | ff_hot, common mode down | met |
| thd_40_stretch | at most -55 dBc | -72.0 | -55.3 | ff_hot, common mode down | met (stretch) |
| wake_up | at most 3 us | 1.09 | 2.03 | ss_cold, 5 uA | met |
| drift (ff_hot) | at most 5 % | 0.001 | 0.021 | ff_hot, 5 uA | met |
| supply_power_down (ff_hot) | at most 20 uA | 1.07 | 1.07 | ff_hot | met |
| supply_active (tt, 40 uS) | at most 1.8 mA | 1.07 | 1.07 | tt | met |
| stability_bias, _tuning, _conveyor | at most 10 % | 0 | 0.040 | tt | met |
| stability_vfol_buffer (project row) | at most 10 % | 0 | 0.003 | ff_hot | met |
| stability_ve0_buffer (project row) | at most 10 % | 0.58 | 1.53 | ff_hot | met |
| release_gate_floor (project row) | at least 0 V | 0.081 | 0.971 | ss_cold, 10 uA | met |
| model_gm: model against transistors | within 3 % | +0.10 | +0.58 | ss_cold | met |
| model_gm_20/40/80_band (model, tt, project rows) | the gm rows' bands | 20.22, 40.35, 80.14 | | tt | met |
| logic_bench: failed checks (RTL and gates) | 0 | 0 | 0 | | met |
| logic_reset: unknown outputs after reset | 0 | 0 | 0 | | met |
| flow_violations (sky130hd, routed) | 0 | 0 | 0 | | met |
| flow_setup_slack (5 % derate) | at least 0 ns | 26.93 | 26.93 | slow corner | met |
| flow_hold_slack (5 % derate) | at least 0 ns | 0.26 | 0.26 | fast corner | met |

The planted faults are caught in the same run: plate_with_tune_edge (PLATE on TUNE's edge) by logic_bench with 29 failed checks, itun_copy_missing (one ITUN copy left out) by function_tt at 30.28 uS, and replica_copy_narrow (replica B's copy drawn at three quarters) by the model's own model_gm_40_band at 32.18 uS. The model figures are the model's Gm against the whole circuit with the extracted core at the same corner (doc/model.rst).

`signoff run signoff/healm_core.toml` ends in SIGNOFF PASS: DRC and LVS clean, and its row core_replica_match (replica against main pair at VF2 = VF1, extracted core) reads -0.50 % at tt, -0.15 % at ss_cold and -2.00 % at ff_hot against 3 %. Without mismatch the main pair sits within 2.5 % of ITUN / VT at the three corners (worst 20.49 uS at 20 uS and ff_hot, gm bench with --samples 0 on the final circuit). The crossings of the supply and temperature ranges (`make -j3 crossings`, extracted core) meet every Gm row, with +3.6 % at 20 uS at ss, 1.62 V, 125 C and R low the largest excess.

The wake-up figure reads 2.03 us in some cases (5 uA at every corner, 10 uA at tt and ff_hot), which is the READY edge: the output settles earlier, but the clock edges before and at READY kick it by a fixed 0.07 to 0.2 uA, more than 2 % of the wake bench's small signal at 20 and 40 uS. The clock is gated after READY, so nothing disturbs the output later (doc/datasheet.rst, Wake-up sequence).

## Commands

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer's netlists and the core's layout, wakes the whole circuit through the co-simulated sequencer at tt and prints its Gm, READY time, VF2 and E |
| `make test` | the project's tests: measurement scripts (pytest) and sequencer logic (Icarus on RTL and gates, ngspice on the transistor netlist). `.ci/run` calls it as `make -j4 test` |

`make layout` draws the signal core from layout/healm_core.tcl into build/layout/, and `signoff run signoff/healm_core.toml` checks its DRC, LVS and extraction and runs the core's own row (doc/layout.rst). `make signoff` runs `signoff run signoff/healm.toml`, every bench at every corner. `make cpu-times` records the CPU time of each bench at tt. The design-review runs too long for CI are make targets whose results doc/design_review.rst records: `make review-r1` (open-loop VF2 sweep), `make review-r2` (100 mismatch seeds, sigma of Gm), `make review-r3` (50 mV differential at release, every corner) and `make review-r5` (wake-up after 50 us of SLEEP, every corner).

Two more runs stay out of CI. `make -j3 blocks` runs the bias and tuning block benches (tests/blocks/) at the three corners and prints their figures. `make -j3 crossings` runs the gm, headroom and both block benches at the crossings of the specification's supply and temperature ranges, from benches/crossings.toml, and prints the table recorded in Crossings of the supply and temperature ranges (doc/).

The real-number model (model/healm_gm.sv, doc/model.rst) is fitted at each corner by the model bench inside `signoff run`. `make model-params` runs that bench at tt and copies its parameter file to model/healm_gm_tt.params, which the sequencer's testbench reads, and `make thd-sweep` runs the model over Gm from 20 to 80 uS and input from 0.2 to 1.0 Vpp into build/model/thd_sweep.csv. `make logic-bench` runs the sequencer's testbench around the model, on the RTL and on the gate netlist, and is part of `make test`. `make flow` takes the sequencer through the stock OpenROAD flow on sky130hd (flow/), as the flow bench does inside `signoff run`.

The datasheet's runs stay out of CI too. `make -j3 datasheet-runs` runs the gm, bw and wake benches that its plots and results table need, one run for each bench, corner and ITUN value, into build/datasheet/ (33 runs, 26 minutes with three at a time), and `make datasheet-plots` draws the plots in doc/datasheet/ from them. `make -j2 pins-runs` runs the pins bench at the three corners and the three Gm targets into the same folder for the datasheet's pin small-signal table (9 runs of about 9 minutes each).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the sign-off command. It runs the benches at each corner and mismatch sample and holds each figure to the specification's rows. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means everything failing is listed in signoff/pending |
| ngspice 45 | every bench, with the SKY130 models from $PDK_ROOT |
| Yosys | synthesis of the sequencer onto sky130_fd_sc_hd |
| Icarus Verilog | the sequencer's logic tests and testbench, the real-number model, and the sequencer's logic inside ngspice through d_cosim |
| OpenROAD flow scripts ($FLOW_HOME) with OpenROAD and KLayout | the sequencer's place and route on sky130hd |
| Python 3 with numpy, matplotlib and pytest | measurement scripts, datasheet plots and their tests |
| tclsh | the sequencer's SPICE netlist writer |
| Magic 8.3 | the core's layout, with the kit's device generators |
| KLayout (Python module) | the layout picture in doc/ |

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file: healm_conveyor, healm_core, healm_bias, healm_tune, healm_top |
| layout/ | the Magic script that draws the signal core |
| rtl/ | the sequencer, healm_seq.sv |
| model/ | the real-number model of the macro, its two testbenches and the typical corner's parameters |
| flow/ | the sequencer's OpenROAD flow configuration and constraints |
| benches/ | ngspice decks for every row (func, gm, bw, thd, wake, drift, ipd, iact, stab), the model's block decks (benches/model/), the headroom and pins decks, the design-review and release common-mode THD decks (vf2_sweep, release, wake_sleep, thd_release_cm), a shared harness with the macro's two forms (dut.sp with the transistor sequencer, dut_cosim.sp with the co-simulated one), and the configurations of the block benches and the crossings, which CI does not run |
| scripts/ | Gm, bandwidth, THD, settling, drift and pin admittance measurements, the model bench and its fits, the logic, flow and cosim_match bench drivers, synthesis and netlist scripts (the co-simulated sequencer among them), the layout picture, the datasheet plots and a wiring-capacitance summary of extracted nets |
| tests/ | script tests, logic tests, block benches, planted faults |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | datasheet and its plots, circuit notes, the model, core layout, design review table, headroom, crossings and CPU time |
| notes/ | one note for each design failure met, with its cause and fix |

## Status

What is not met yet is listed in signoff/pending, which CI prints: the CI time against its aims of 15 minutes and 6,000 s of simulation, the 2 % aim for the systematic Gm error at the hot crossings, the design review's 100-seed sigma (make review-r2, not run at ff_hot yet), and the CPU table, which predates the output stage's balance. Every row of the specification is met in CI.
