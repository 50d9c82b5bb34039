* Bench harness shared by the full-circuit decks
* Each deck includes this file and then one of dut.sp (the sequencer as transistors) or
* dut_cosim.sp (the sequencer co-simulated), each of which sets the clock; it drives nodes
* inp_src and inn_src, and may move the steps below.
.param tpd=0.5u
.param tvref=1 vref_step=0
.param titun=1 itun_step=0
* the clock (in dut.sp) starts at tclk; a long SLEEP may hold it low, since the sequencer gates
* it there, and a long record may stop it after clk_pulses periods (0 runs it for ever); the
* co-simulated form makes the clock inside its logic and takes neither
.param tclk=0 clk_pulses=0

* supply and references
VDD vdd 0 {vdd}
VREF vref_src 0 pwl(0 1.0 {tvref} 1.0 {tvref+1n} {1.0+vref_step})
RREF vref_src vref 1k
VTUNP tunp 0 0.45
VTUNN tunn 0 0.20

* ITUN into the pin from a 1 GOhm source
IITUN 0 itun pwl(0 {itun} {titun} {itun} {titun+1n} {itun*(1+itun_step)})
RITUN itun 0 1G

* CLK through 50 Ohm from VCLK, which dut.sp or dut_cosim.sp sets; PD with a real edge
RCLK clk_src clk 50
VPD pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
RPD pd_src pd 50

* inputs through 1 kOhm
RINP inp_src inp 1k
RINN inn_src inn 1k

* outputs held at VDD/2 through 50 Ohm, 0.5 pF each
VOUTP outp_src 0 {vdd/2}
ROUTP outp outp_src 50
COUTP outp 0 0.5p
VOUTN outn_src 0 {vdd/2}
ROUTN outn outn_src 50
COUTN outn 0 0.5p
