Healm circuit notes
===================

Healm is built from four analog blocks and one logic block, each in its own file.
This page explains what each block does at the transistor level and where the
circuit departs from the first plan, so a new colleague can read the netlists
without guessing.

Signal path
-----------

Each input drives a floating-gate (FG) nfet follower through C1, with C2 from the
gate to VSS. The follower M1 carries a constant IB from the node-D pfet source,
so X copies the gate with a fixed VGS. The follower's body effect gives X only
about 0.84 of the gate swing, so we size the capacitive divider to 0.476 and get
a = 0.4 from the input to X, which is the attenuation that Gm = 2Ka/R assumes.

M1's drain is node D behind an nfet cascode, XM1C, whose gate is VDD and whose bulk
is its own source in a p-well inside deep n-well. Node D moves with MI's current, and
per gate volt it moves four times more in the replica (R/4) than in the main pair (R).
Without the cascode, M1's gate-drain capacitance loaded the follower gate by that
swing and DIBL moved M1's VGS with it, so the replica's attenuation came out 1.2 %
(tt) to 1.8 % (ff_hot) below the main pair's. The body tie keeps M1's drain at 0.91 V
at ss_cold, enough for the highest follower gate in a burst.

X sits near 0.5 V and sinks 2 IB through a wide-swing cascode. The sink's output
conductance adds g X to MI's current, again four times more per unit of iR in the
main pair than in the replica. At X = 0.39 V its cascode had 0.14 V at ff_hot and the
main pair's Gm came out 3.7 % above the replica's from this term alone (notes on the
systematic Gm error). Node D drives the floating gates of
the mirror input MI and output MO through CD. MI closes the flipped-voltage-follower
loop and carries IB + iR, and MO copies it with gain K. R = 20 kOhm sits between
the two X nodes as eight resistor units with a centre tap.

The follower gates' reset switch is a transmission gate whose nfet (W = 2.9 um) leaks as
much from its drain as the pfet's drain (W = 4 um) leaks in, so the gate holds within
0.10 mV/ms at ff_hot where it rose 22 mV/ms (notes on follower-gate drift).

Both MI and MO are eight pfet units of W = 16 um, L = 0.5 um, each behind an
identical W = 120 um pfet cascode whose gate is PC. Eight units keep MO out of
triode at ss_cold, where the replica's output reaches about 2.4 x 70 uA with only
0.2 V across MO. The floating gates couple 0.6 pF from node D and 0.7 pF from
VF1 or VF2, and 0.1 pF on node D is the conveyor loop's compensation. The MI cascode is not in the first plan.
Without it, X swings by iR R/2 in the main pair but only iR R/8 in the replica,
and that swing reached MI's current through its drain conductance and its overlap
capacitance. The two pairs then disagreed on K by 6 %.

Each output also carries MO's quiescent current, which an nfet sink takes away again.
The sink's reference is a fifth conveyor, XCQ, placed from the same layout cell as the
other four, with its input on VSS and its X open. It resets, releases and follows VF2 as
a main conveyor does at zero input, so its MO carries what each main MO carries. Its
output drives a cascoded nfet diode, DK, whose copies sink that current from OUTP and
OUTN. With the gm bench on the extracted core, the common-mode output current at zero
input reads -0.65 to +0.73 uA over the three targets and corners.

The first plan subtracted K IB, copied from a unit FG mirror. That missed MO's quiescent
current by about 20 uA per output at 40 uS, because MO's reset sink carries more than IB
and MO's drain steps up by about 0.7 V at release, which takes 10 % to 18 % off its
current. A unit mirror that copied MO's reset sink and cascode balanced the schematic,
but in the layout its floating gates had other wiring couplings than MO's, and the reset
edges alone moved the two gates about 2 mV apart (notes on the output common-mode
current).

Tuning
------

The replica pair is the same conveyor twice with R/4 between its X nodes. Its
plates sit on TUNN through reset and release. At TUNE the hold capacitor is freed
and plate A leaves TUNN, and half a clock later plate A closes onto TUNP, so the
two plate switches never conduct together. The replica then carries iR = aVT/(R/4),
about 20 uA, and its outputs differ by 2 K iR. Replica A's output drives node E
directly, replica B's output comes to E through a 1:1 nfet mirror, and four copies
of ITUN are sunk from E. The ITUN diode and its copies are 128 um2 each, since
their mismatch lands in the comparison one for one; TUNE switches the copies at
their cascode gates. A five-transistor OTA integrates E - VE0 onto CH, whose
voltage is VF2. At balance 2 K iR = 4 ITUN, so Gm = ITUN / VT.

VF1 is made in healm_tune by eight dummies of the OTA's load diode at the OTA's
branch current. At K = 1 (VF2 = VF1) the OTA therefore sits balanced, and the
finite-gain error only grows with the distance of VF2 from VF1. The first plan put
VF1 in the bias block at about 1.2 V. With this choice VF1 is 0.49 V at ss_cold
and 1.11 V at ff_hot, and the mirror floating gates do not care about its level.

Reset and auto-zero
-------------------

In SLEEP and RESET every floating gate is reset:

* the follower gates sit at VFOL, the gate level of a follower replica whose
  source is held near 0.5 V on 0.5 R, through a transmission gate;
* the MI gate follows node D through a reset source follower, so MI carries
  exactly 2 IB - IB and node D sits one VGS above that gate. The follower's bulk
  is its source (its own p-well in deep n-well), because with body effect node D
  came within 0.29 V of VDD at ff_hot. Its bias sits on NB with its switch in the
  drain, and it is the only pull-down on the MI gate, so it is W = 4 um;
* MO is diode-connected at a reset sink with its cascode gate at VDD. The sink's
  gate is NB itself and its switch is in its drain, so it carries its full current
  from the start of RESET. It is W = 80 um, L = 4 um, and on the gate voltage of the
  L = 1 um NB device it carries about 1.7 IB at tt;
* VF2 is held at VF1.

In SLEEP, VF1 and VF2 sit at VSS and the supply of VF1's dummy diodes is switched
off. At RESET the dummies pull VF1 up with a large overdrive and settle it in a few
tens of nanoseconds. When VF1 came down from near VDD on the dummies' sinks alone it
was still slewing at RELEASE at ss_cold, and the lag that the moving plates left
across each reset switch differed between conveyors (notes on ss_cold mismatch).

At release MI and MO hold their own VSG at IB, so the pfet threshold mismatch
drops out of K. When the output cascode turns on, MO's drain moves from its diode
level (about 0.7 V at tt) to about VDD - 0.3 V, and its overlap pushes the MO gate
up. The step is the same in every conveyor, so it appears as a common K offset
that the tuning loop removes, at the cost of some VF2 travel after TUNE.

What the auto-zero does not remove is the ratio of MO's reset current to MI's
current, which come from different sinks. In weak inversion, as at ss_cold, K
follows that ratio one for one, so the X sink, the node-D source and the reset
sink set the Gm spread over mismatch together with the tuning loop's own parts.

For about 80 ns after release the follower gates swing by up to 0.12 V while node D
settles from its reset level (seen in a whole-circuit run at tt), longer at ss_cold.
The ringing is the same in both replica conveyors, so the wake bench reads the
replica's gate step on the difference of the two replica gates.

Bias
----

IB = VREF / R_B, with R_B made of the same eight resistor units as R, so iR / IB
does not move with the resistor corner. The VREF amplifier drives NB directly and
its current is copied to PB, NC and PC. VFOL and VE0 are buffered by
current-mirror OTAs. In SLEEP every current-source, cascode and tail gate is
pulled to its off rail.

Sequencer
---------

rtl/healm_seq.sv is a two-flop PD synchroniser and a thermometer-coded state
register with a five-bit counter, clocked through the kit clock gate, which stops
the clock in SLEEP and after READY. Its outputs come straight from flops or one
inverter each. `make seq` synthesises it onto sky130_fd_sc_hd and writes the
transistor netlist build/healm_seq.sp.

Most benches co-simulate the sequencer instead (`make cosim`, benches/dut_cosim.sp).
scripts/seq_cosim.py takes the same gate netlist and runs all of it, every flop and
the clock gate included, in Icarus through ngspice's d_cosim. Only what drives the
pins stays transistors: for each flop that drives a pin, the kit inverter whose
devices are the flop's output stage (inv_1 for the dfrtp_1 and dfrtn_1 flops), fed
from the logic through a bridge with 0.2 ns edges; and the four clkinv_1 cells that
make the complements, as they are. The switch gates so see a real cell's drive and
edge. The logic makes the clock with the bench clock's period; PD enters through a
comparator at VDD/2 and the CLK pin is left unconnected, so no clock edge enters the
analog matrix. d_cosim hands each output on 5 ns after the logic makes it, every
co-simulated deck steps at most 5 ns, and the logic's clock leads the bench clock by
those 5 ns, so the pins switch when the transistor sequencer's would (notes on the
co-simulated sequencer). The wake and supply-current benches, which include the
clock's kick at READY and the sequencer's own current, and the sequencer's own
transistor tests keep the whole netlist and the bench's analog clock
(benches/dut.sp); the cosim_match bench runs the func deck both ways at every corner.

.. list-table:: Sequencer timing (10 MHz clock)
   :header-rows: 1

   * - State
     - Entered
     - Outputs
   * - SLEEP
     - PD high, asynchronously
     - bias off, resets on, READY low, clock gated
   * - RESET
     - 2 clocks after PD falls
     - bias on, resets on
   * - RELEASE
     - 5 clocks later
     - floating-gate resets off
   * - TUNE
     - 1 clock later
     - CH free, plate A off TUNN; plate A on TUNP half a clock later
   * - READY
     - 13 clocks later (2.1 us after PD falls)
     - READY high, clock gated

The kit flops glitch on the falling clock edge when ngspice integrates with its
default trapezoidal method at reltol 1e-3, and the sequencer then counts wrongly
in the full circuit. Every bench therefore runs with Gear integration at reltol
1e-4 (signoff/healm.toml, [spice] options).
