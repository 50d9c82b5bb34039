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

The figures come from `signoff run signoff/healm.toml` inside `.ci/run` on a fresh clone with an empty HOME. The signal core is simulated from its drawn layout's C-only extraction (layout/healm_core.tcl) in every bench; the bias and tuning blocks are transistor schematics with junction areas and estimated wire loads, so signoff labels every analog row "met on the schematic" although the core's share of each figure comes from its extraction. The sequencer is co-simulated in the func, gm, bw, thd, drift, stab and pins benches and the model's reference runs (its logic and clock in Icarus through d_cosim, the output stages that drive its pins as transistors) and is wholly transistors in the wake, ipd and iact benches; rows cosim_match_gm and cosim_match_ready hold the two forms to each other at every corner. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high) and ff_hot (1.98 V, 125 C, R and C low). The mismatch rows take 10 fixed seeds at each of the three corners, and the project row gm_40_mismatch_ff_hot_30 takes 30 at ff_hot and 40 uS. The table below is signoff's own spec table from a CI run of this circuit on a fresh clone with an empty HOME (commit f338329, 8-core development machine): its spec group passed all 34 items in 661 s, with `make -j4 test` running beside it (151 s); the whole of CI took 12.6 minutes (756 s), the healm run 722 s wall and 4961 s of user time, and both configurations ended in SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit wakes, tunes and transconducts (ITUN 10 uA), typical | at least 36, at most 44 | 40.25 | uS | tt itun=10u | 40.25 | 40.25 | met on the schematic |
| Whole circuit wakes, tunes and transconducts (ITUN 10 uA), every corner | at least 36, at most 44 | 40.782 | uS | ff_hot itun=10u | 40.108 | 40.782 | met on the schematic |
| Untrimmed Gm at the 20 uS target (ITUN 5 uA), extracted core | at least 18, at most 22 | 20.46 | uS | ff_hot itun=5u | 20.144 | 20.46 | met on the schematic |
| Untrimmed Gm at the 40 uS target (ITUN 10 uA), extracted core | at least 36, at most 44 | 40.782 | uS | ff_hot itun=10u | 40.108 | 40.782 | met on the schematic |
| Untrimmed Gm at the 80 uS target (ITUN 20 uA), extracted core | at least 72, at most 88 | 78.579 | uS | ss_cold itun=20u | 78.579 | 81.185 | met on the schematic |
| Untrimmed Gm at 20 uS over mismatch, extracted core | at least 18, at most 22 | 21.206 | uS | ss_cold itun=5u sample 3 | 19.243 | 21.206 | met on the schematic |
| Untrimmed Gm at 40 uS over mismatch, extracted core | at least 36, at most 44 | 42.175 | uS | ss_cold itun=10u sample 3 | 38.384 | 42.175 | met on the schematic |
| Untrimmed Gm at 80 uS over mismatch, extracted core | at least 72, at most 88 | 75.427 | uS | ss_cold itun=20u sample 8 | 75.427 | 83.455 | met on the schematic |
| Gm -3 dB bandwidth at 80 uS, outputs held at mid-supply with 0.5 pF loads, extracted core | at least 25 | 77.853 | MHz | ff_hot itun=20u | 77.853 | 120.54 | met on the schematic |
| Gm -3 dB bandwidth at 80 uS, stretch goal, extracted core | at least 50 | 77.853 | MHz | ff_hot itun=20u | 77.853 | 120.54 | met on the schematic (stretch) |
| THD at 40 uS, 1 MHz, 1.0 Vpp differential input, extracted core | at most -45 | -55.898 | dBc | ff_hot itun=10u | -71.885 | -55.898 | met on the schematic |
| THD at 40 uS, 1 MHz, 1.0 Vpp differential input, stretch goal, extracted core | at most -55 | -55.898 | dBc | ff_hot itun=10u | -71.885 | -55.898 | met on the schematic (stretch) |
| PD release to Gm within 2 % of its final value, at each target | at most 3 | 1.5467 | us | ff_hot itun=5u | 0.96083 | 1.5467 | met on the schematic |
| Gm drift over a 20 us active window after READY, at each target | at most 5 | 0.018177 | % | ff_hot itun=5u | 0.0021046 | 0.018177 | met on the schematic |
| VDD current in power-down, sequencer clocked, 125 C fast corner | at most 20 | 1.0683 | uA | ff_hot | 1.0683 | 1.0683 | met on the schematic |
| VDD current when awake at 40 uS, typical | at most 1.8 | 1.1383 | mA | tt itun=10u | 1.1383 | 1.1383 | met on the schematic |
| Bias loop: overshoot of IB after a 5 % VREF step | at most 10 | 0.0039872 | % | ff_hot | 0 | 0.0039872 | met on the schematic |
| Tuning loop: overshoot of VF2 after a 10 % ITUN step at 80 uS | at most 10 | 0.04168 | % | ff_hot | 0.035334 | 0.04168 | met on the schematic |
| Conveyor loops: overshoot of the output current after a 20 mV input step at 80 uS | at most 10 | 0.0042637 | % | ss_cold | 0.0037573 | 0.0042637 | met on the schematic |
| Model Gm against the transistors at 20, 40 and 80 uS (worst error) | at least -3, at most 3 | 0.63741 | % | ss_cold | 0.21462 | 0.63741 | met on the schematic |
| Sequencer bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer reset test in Icarus: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer worst setup slack over slow and fast corners, 5 % derate | at least 0 | 26.927 | ns | tt | 26.927 | 26.927 | met |
| Sequencer worst hold slack over slow and fast corners, 5 % derate | at least 0 | 0.2645 | ns | tt | 0.2645 | 0.2645 | met |
| VFOL buffer: overshoot of VFOL after the 5 % VREF step | at most 10 | 0.0031972 | % | tt | 0 | 0.0031972 | met on the schematic |
| VE0 buffer: overshoot of VE0 after the 5 % VREF step | at most 10 | 1.5985 | % | ff_hot | 0.67 | 1.5985 | met on the schematic |
| Lowest mirror floating gate from RELEASE to 0.5 us after it (main P and replica A) | at least 0 | 0.068075 | V | ss_cold itun=20u | 0.068075 | 0.92516 | met on the schematic |
| Common-mode output current at zero input, out of each pin, extracted core | at least -2, at most 2 | 0.73809 | uA | ss_cold itun=20u | -0.64939 | 0.73809 | met on the schematic |
| Main follower-gate drift after READY at zero input, extracted core (ITUN 10 uA) | at least -2, at most 2 | -0.1 | mV/ms | ff_hot itun=10u | -0.1 | -0.1 | met on the schematic |
| Model Gm at ITUN 5 uA, fitted at tt | at least 18, at most 22 | 20.212 | uS | tt | 20.212 | 20.212 | met on the schematic |
| Model Gm at ITUN 10 uA, fitted at tt | at least 36, at most 44 | 40.325 | uS | tt | 40.325 | 40.325 | met on the schematic |
| Model Gm at ITUN 20 uA, fitted at tt | at least 72, at most 88 | 80.087 | uS | tt | 80.087 | 80.087 | met on the schematic |
| Gm of the func deck, co-simulated sequencer against transistors (ITUN 10 uA) | at least -0.2, at most 0.2 | -0.0157 | % | ff_hot itun=10u | -0.0157 | -0.0075 | met on the schematic |
| READY of the func deck, co-simulated sequencer against transistors | at least -50, at most 50 | 0.663 | ns | ff_hot itun=10u | 0.156 | 0.663 | met on the schematic |
| Untrimmed Gm at 40 uS over 30 mismatch seeds at ff_hot, extracted core | at least 36, at most 44 | 41.973 | uS | ff_hot itun=10u sample 3 | 39.539 | 41.973 | met on the schematic |

The planted faults are caught in the same run: plate_with_tune_edge (PLATE on TUNE's edge) by logic_bench with 29 failed checks, itun_copy_missing (one ITUN copy left out) by function_tt at 30.23 uS, and replica_copy_narrow (replica B's copy drawn at three quarters) by the model's own model_gm_40_band at 32.14 uS. The model figures are the model's Gm against the whole circuit with the extracted core at the same corner (doc/model.rst).

`signoff run signoff/healm_core.toml` ends in SIGNOFF PASS: DRC and LVS clean, and its row core_replica_match (replica against main pair at VF2 = VF1, extracted core) reads -0.50 % at tt, -0.15 % at ss_cold and -2.00 % at ff_hot against 3 %. Without mismatch the main pair sits within 2.5 % of ITUN / VT at the three corners (worst 20.49 uS at 20 uS and ff_hot, gm bench with --samples 0 on the final circuit). The crossings of the supply and temperature ranges (`make -j3 crossings`, extracted core) meet every Gm row, with +3.6 % at 20 uS at ss, 1.62 V, 125 C and R low the largest excess.

The wake-up figure is 0.96 to 1.55 us over the corners and targets in that run, so Gm is within 2 % of its final value before READY rises at about 2.03 us after PD falls. The clock is gated after READY, so nothing disturbs the output later (doc/datasheet.rst, Wake-up sequence).

## Commands

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer's netlists and the core's layout, wakes the whole circuit through the co-simulated sequencer at tt and prints its Gm, READY time, VF2 and E |
| `make test` | the project's tests: measurement scripts (pytest) and sequencer logic (Icarus on RTL and gates, ngspice on the transistor netlist). `.ci/run` calls it as `make -j4 test`, beside its sign-off runs |

`make layout` draws the signal core from layout/healm_core.tcl into build/layout/, and `signoff run signoff/healm_core.toml` checks its DRC, LVS and extraction and runs the core's own row (doc/layout.rst). `make signoff` runs `signoff run signoff/healm.toml`, every bench at every corner. `make cpu-times` records the CPU time and the accepted and rejected time points of each bench at tt (doc/cpu.rst). The design-review runs too long for CI are make targets whose results doc/design_review.rst records: `make review-r1` (open-loop VF2 sweep), `make review-r2` (100 mismatch seeds, sigma of Gm), `make review-r3` (50 mV differential at release, every corner) and `make review-r5` (wake-up after 50 us of SLEEP, every corner).

Two more runs stay out of CI. `make -j3 blocks` runs the bias and tuning block benches (tests/blocks/) at the three corners and prints their figures. `make -j3 crossings` runs the gm, headroom and both block benches at the crossings of the specification's supply and temperature ranges, from benches/crossings.toml, and prints the table recorded in Crossings of the supply and temperature ranges (doc/).

The real-number model (model/healm_gm.sv, doc/model.rst) is fitted at each corner by the model bench inside `signoff run`. `make model-params` runs that bench at tt and copies its parameter file to model/healm_gm_tt.params, which the sequencer's testbench reads, and `make thd-sweep` runs the model over Gm from 20 to 80 uS and input from 0.2 to 1.0 Vpp into build/model/thd_sweep.csv. `make logic-bench` runs the sequencer's testbench around the model, on the RTL and on the gate netlist, and is part of `make test`. `make flow` takes the sequencer through the stock OpenROAD flow on sky130hd (flow/), as the flow bench does inside `signoff run`.

The datasheet's runs stay out of CI too. `make -j3 datasheet-runs` runs the gm, bw and wake benches that its plots and results table need, one run for each bench, corner and ITUN value, into build/datasheet/ (33 runs, 26 minutes with three at a time), and `make datasheet-plots` draws the plots in doc/datasheet/ from them. `make -j2 pins-runs` runs the pins bench at the three corners and the three Gm targets into the same folder for the datasheet's pin small-signal table (9 runs of 48 to 88 s each on the 8-core development machine, two at a time beside other simulations).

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

What is not met yet is listed in signoff/pending, which CI prints: the 2 % aim for the systematic Gm error at the hot crossings, the THD stretch goal at 1.62 V and 125 C, which fails there with the common mode stepped down (fast transistors, and slow transistors with R and C low), the design review's 100-seed sigma of Gm at ff_hot and 40 uS (make review-r2: 1.36 % against the 1.3 % budget), and continuous operation, of which only the bound on the follower gates' drift (row follower_gate_drift) is built: the cases R11 to R15 of its review and its six other rows stand there with what each still needs. Every row of the specification is met in CI.
