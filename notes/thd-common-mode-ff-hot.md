# THD at ff_hot depends on the input common mode after release

The model bench's shape run (core and bias, a 1 MHz, 1.0 Vpp sine at the release common
mode) gave -64 dBc at 40 uS and ff_hot, while the thd row's deck reads -79.0 dBc there. The
two differ in one thing: the thd deck steps the input common mode up by 0.1 V after READY
(design review R3), the block run does not.

The thd deck without that step (benches/thd_release_cm.sp, `signoff sim signoff/healm.toml
thd_release_cm --corner ff_hot`, extracted core) reads -66.8 dBc, with the lowest X at
0.400 V. A common mode above its release level lifts X by a times the step and gives the X
sink more headroom, so distortion falls by about 12 dB. At the release level the figure is
still 21.8 dB inside the specification's -45 dBc and 11.8 dB inside the -55 dBc stretch
goal, so no circuit change was made.

The datasheet gives both figures. The thd row keeps its step, which it needs for R3.

## Common mode stepped down

The datasheet (Operating conditions) allows the common mode to move 0.1 V either way after
release, and the thd deck stepped it only up. It now reads four cycles 0.1 V above release
and then four cycles 0.1 V below it in one transient, and the row reads the worse (`signoff sim signoff/healm.toml thd --corner
CORNER --at itun=10u`, extracted core, 4 ns steps).

| Corner | Up (dBc) | Down (dBc) | Lowest X, up and down (V) | X sink cascode VDS, down (V) |
|---|---|---|---|---|
| tt | -73.6 | -70.5 | 0.425, 0.354 | 0.148 |
| ss_cold | -72.0 | -74.6 | 0.413, 0.342 | 0.164 |
| ff_hot | -79.0 | -55.3 | 0.434, 0.365 | 0.127 |

Each 0.1 V of common mode moves the lowest X by about 35 mV. Stepped down at ff_hot, THD is
10.3 dB inside the specification's -45 dBc and 0.3 dB inside the -55 dBc stretch goal. It is
all third harmonic (-55.3 dBc, the fifth at -79.8 dBc).

Cause: the X sink's cascode (XNC1, XNC2) leaves saturation at the negative peaks of X. We
read the levels over the sine and the operating points of the extracted core's devices in a
copy of the deck's down run at ff_hot.

| Node or device | Over the sine | At the lowest X |
|---|---|---|
| X | 0.365 to 0.538 V | 0.365 V |
| follower gate G | 1.049 to 1.256 V | 1.049 V |
| SX (X sink, between cascode and bottom device) | 0.239 to 0.249 V | 0.239 V |
| NC | 0.950 V | 0.950 V |
| X sink cascode, VDS - VDSAT | | -18 mV (VDSAT 0.144 V), gds/gm 0.27 against 0.026 |
| X sink bottom device, VDS - VDSAT | | +58 mV (VDSAT 0.181 V) |
| follower cascode M1C, VDS - VDSAT | at least 53 mV | |
| node D | 1.543 to 1.618 V | |
| MD | 1.564 to 1.585 V | |
| mirror devices MI and MO, VSD - VDSAT | at least 0.28 V | |
| output cascode MC, VSD - VDSAT | at least 0.46 V | |

Every other device keeps at least 0.14 V past VDSAT. No switch or junction turns on. The
follower gates keep both reset switches off, and X, SX, node D and MD stay inside the
rails. The X difference carries third harmonic at -81 dBc, so the followers are linear. The
differential X sink current carries 42 nA of third harmonic against the 20.6 uA output
fundamental (-53.9 dB), and the mirror input passes 36 nA of it to the output.

Confirmation: in the same copy, with the main pair's four cascodes on NC - 40 mV through an
ideal source, the cascode had +15 mV at the lowest X, the sink's third harmonic fell to 28 nA
and THD to -60.0 dBc. The bottom device then had 30 mV left, and the main pair's Gm rose by
2.7 % because the replica's cascodes stayed on NC. The room below X is 0.365 V against the
two devices' VDSAT of 0.325 V, 40 mV for both, and sharing it differently bought 5 dB.

Not fixed yet. The fix needs more room below X at ff_hot, and each way to get it costs
something. A higher X level costs the top, where the follower gate reaches 1.427 V stepped
up at ss_cold. A lower VDSAT in the sink needs wider devices at a lower density, with NC
moved down to match, and costs area and the copy of the bias block's NB device. Lowering NC
alone only moves the problem to the bottom device, as the run above shows.

## At 1.62 V and 125 C

The lower supply leaves the X sink less room still. Stepped down at 1.62 V and 125 C, with
fast transistors and with slow transistors and R and C low, THD misses the -55 dBc stretch
goal and still meets the specification's -45 dBc. The cause is the cascode above. `make -j3
crossings` runs the gm, headroom and block benches, not the thd bench, so no project run
records these cases. A stretch row gates nothing, so the miss stands in signoff/pending and
the circuit is unchanged.
