# Core refresh switches: the clock's kick at READY

A refresh of the mirror gates with the input live needs R open through the reset (review
R11), and a refresh must leave the main pair's follower gates alone. A first drawing of the
core added both: an nfet switch at the centre of R (W = 20 um, four fingers of 5 um) and one
four times wider at the centre of the replica's R/4, gated by ISO_N through a new channel above
the resistor array, and a reset pair of its own (ZERO, ZERO_N) for the main follower gates,
run as full-height trunks in the core band with OUTP between them.

What worked: DRC and LVS clean, core_replica_match -0.51, -0.22 and -1.99 % at tt, ss_cold and
ff_hot, the func deck within 0.03 % at every corner, and with the switches open MI of the main
P conveyor read 51.35 and 51.28 uA at +0.25 and -0.25 V differential at tt against 55.73 and
46.90 uA with them closed.

What failed: in the CI run of that core (commit cc531ab) every wake_up figure but one read the
READY edge, 2.026 us, where it had read 0.96 to 1.55 us. At tt and 10 uA the output had settled
within 1 % by 1.4 us and stayed there, but the clock edges at 2.126 us and at READY, 2.226 us,
kicked it by up to -4.9 % (0.39 uA on a 7.97 uA step) for a few nanoseconds, where before they
stayed inside the 2 % band. The row was still met, with 1 us less margin. The balanced
follower reset was ruled out: with its old nfet width on the new core the wake figure read the
same 2.026 us. The likely path is the new trunks, since FG_RESET and FG_RESET_N (on which ZERO
and ZERO_N ran) come from flops that see the clock, and OUTP ran between them; this was not
isolated.

The drawing was taken out, and the wake figure came back (see the CI run in the README). A
second drawing should keep ZERO, ZERO_N and ISO_N away from OUTP and OUTN, and the wake bench
must be run on it before it lands.
