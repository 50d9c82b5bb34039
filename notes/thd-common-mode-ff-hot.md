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
