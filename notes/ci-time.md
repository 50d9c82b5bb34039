# CI over its 30-minute target

`.ci/run` on a fresh clone with an empty HOME, 8 cores. Its target is under 30 minutes.

| Attempt | Change | Whole CI | Spec check | Sum of run times |
|---|---|---|---|---|
| 1 | As built, with the new row gm_20_mismatch_ss_cold (10 more gm runs) | 33.5 min | 1656 s | 12668 s |
| 2 | gm and func decks end at 3.76 us instead of 4.4 us with 0.2 us of SLEEP and 5 ns steps at most; wake deck 3.6 us after PD instead of 5 us, 5 ns steps; `make -j4 test` | 34.5 min | 1806 s | 13615 s |

Cause: 75 whole-circuit runs of 100 to 560 s each, every one with the transistor
sequencer and its real clock edges, of which 49 are gm runs. Attempt 2 cut the simulated
time of 61 runs by 15 % to 30 %, and on its own machine time each func run took 121 s
against 141 s; but the same decks ran 15 % to 25 % slower in the second CI run than in the
first (bw 200 s against 170 s, thd 298 s against 244 s with unchanged decks), so the wall
time rose. The figure moves with the machine by more than the change bought.

Not fixed. Most of the devices in every run are the sequencer's kit cells, and each of the
clock's real edges costs time steps over the whole circuit, before READY and after it. What
would cut the time without touching the benches' stimulus: a lighter simulation of those
edges (integration settings proven on the sequencer's own transistor test first), and the
real-number model carrying the long records once it exists.

| 3 | TUNE state 13 clocks instead of 21 and every bench 0.7 us shorter; mismatch rows at three corners (50 more gm runs); core simulated from its extraction | 37.5 min | 2038 s | not read |

Attempt 3 ran on a fresh clone with an empty HOME. The shorter benches took back most of
the 50 extra mismatch runs, but CI is still over its target.

With the model bench (three corners, each with its block runs and three whole-circuit
reference runs), the sequencer's flow and testbench, and the model-moving fault, a fresh
clone with an empty HOME took 56.0 minutes (3359 s wall, 409.8 CPU minutes) on 8 cores.
signoff's spec group took 3098 s of it and its faults group 132 s. This is a measurement
after new benches landed, not a fourth attempt at the time: nothing was changed to cut it.

The thd bench now reads THD with the common mode 0.1 V above release and then 0.1 V below
it (notes on THD at ff_hot and the input common mode), with 4 ns steps in place of 2 ns,
which gave the same THD within 0.02 dB at the three corners. A first version ran the
transient twice with a reset between; under the co-simulated sequencer the reset leaves
d_cosim with no ports, so the deck now runs both directions in one 13.1 us transient. It
read -55.36, -70.56 and -72.00 dBc at ff_hot, tt and ss_cold, within 0.04 dB of the two
runs, in about 320 s of user time a corner with three runs side by side.

## Co-simulated sequencer

| 4 | Sequencer co-simulated in every analog bench but wake, ipd and iact (notes on the co-simulated sequencer); trtol kept at 7; drift deck stops CLK after READY; gm deck at reltol 1e-3; thd both ways in one transient; with the 30-seed row and the cosim_match bench added | 46.1 min (2765 s) | 2479 s wall, 18519 s user for the whole `signoff run` | 18519 s user |

Attempt 4 ran on a fresh clone with an empty HOME (8 cores). `make -j4 test` took 223 s and
`signoff run signoff/healm_core.toml` 55 s. It failed: 14 of the 119 gm runs, all at
ff_hot and all mismatch samples, stopped on "time reversal in Icarus Shim VPI". ngspice
had handed the co-simulated logic an input at a time point that it later rejected and
stepped back from by 39 to 108 ps, and Icarus cannot go back. Only the gm deck ran at
reltol 1e-3, which rejects more time points; no run at 1e-4 showed it. Coarser Icarus
time steps (100 ps or 1 ns), under which the shim accepts a step back of less than one
tick, were tried on one failing sample: at 100 ps the transistor READY flop caught a
glitch at RELEASE, at 1 ns Gm moved by 0.12 %. The gm deck went back to signoff's reltol
1e-4, which costs the 40 % of its time that the looser tolerance had bought.

The summed user time of the signoff run (18519 s) is three times the 6,000 s aim, and most
of it is the 119 gm runs; the whole CI took three times its 15-minute aim.

## Clock inside the logic, and reltol 1e-3 where it holds

Attempt 5 moved every flop and the clock gate of the co-simulated sequencer into the logic
(notes on the co-simulated sequencer, "The clock inside the logic"). One func run at tt,
one thread: 9.8 s of user time and 1550 accepted time points against 24.0 s and 2081 for the
form of attempt 4.

With the clock inside the logic, d_cosim hands each output on 5 ns late and every
co-simulated deck steps at most 5 ns, so the time reversal of attempt 4 no longer depends
on the tolerance. reltol 1e-3 was then tried in each co-simulated bench at the three corners,
40 uS (bw at 80 uS), extracted core, against the same runs at signoff's 1e-4, and kept only
where the two agreed within 0.02 % on Gm, 1 % on bandwidth, 0.1 dB on THD and 0.01 %
(absolute) on drift:

| Bench | Largest difference, 1e-3 against 1e-4 | Limit | Time points (tt, accepted + rejected) | Kept |
|---|---|---|---|---|
| gm (func deck) | 0.036 % on Gm | 0.02 % | not read | no |
| bw | -1.3 % to -2.1 % on bandwidth | 1 % | 3306 against 3729 accepted | no |
| thd | 0.017 dB on THD | 0.1 dB | 3644 + 173 against 4211 + 374 | yes |
| drift | 0.0002 % on drift | 0.01 % | no fewer: the 5 ns step bound sets them | no, nothing to gain |

Only the thd deck carries `.option reltol=1e-3`, with its comment naming this comparison.
The 30 ff_hot seeds were not rerun at 1e-3, since the gm deck keeps 1e-4 and the thd bench
runs no mismatch samples.

The first CI run of attempt 5 (fresh clone, empty HOME, 8 cores, commit a48d476) passed with
SIGNOFF PASS on both configurations but took 16.3 minutes (976 s): `make -j4 test` 118 s,
the healm run 825 s wall and 5857 s of user time. Read from the run folders, the 119 gm runs
took 12.4 s each (median), an iact run 269 s, the nine wake runs 2196 s together, and the
three cosim_match runs, which start after every locked row's runs, ended the spec group 48 s
after everything else.

## Attempt 6: tests beside the sign-off

| Attempt | Change | Whole CI | healm run | User time of the healm run |
|---|---|---|---|---|
| 5 | Clock inside the logic, thd at reltol 1e-3 | 16.3 min (976 s) | 825 s | 5857 s |
| 6 | `make -j4 test` beside the sign-off; ipd averages five clock periods (1.0 to 1.5 us) instead of twenty; the sequencer's transistor test 1 us shorter | 12.6 min (758 s) | 726 s | 5104 s |

Tried and dropped: reltol 1e-3 in the wake deck, which keeps the transistor sequencer. At tt
and ss_cold it read the 1e-4 figures within 3 ns, but at ff_hot all three targets failed:
settle.py found the output still moving in the final window, numerical noise at the looser
tolerance.

Attempt 6 ran on a fresh clone with an empty HOME (commit 9c0f661): SIGNOFF PASS on both
configurations, `make -j4 test` 164 s beside the healm run, the healm_core run 27 s. The
power-down figure reads 1.0817 uA against 1.0755 uA over the longer window. A gm run at tt
took 14.7 s (median of the 119 gm runs 14.7 s) against 198 s for the iact run, from the run
folders' times. Both aims, 15 minutes and 6,000 s of simulation, are met on this machine, by 16 % and 15 %.
The margin is thin against the machine itself: a `signoff run signoff/healm.toml` of nearly
the same decks on the development machine the day before took 2948 s of user time, half of
attempt 5's first CI run.
