Healm pin small-signal figures: input and output admittance, output resistance, Gm against output level
.include harness.sp
.include dut_cosim.sp
.param itun=10u
.param tpd=0.2u

* Our own sources hold OUTP and OUTN directly, so the harness's 50 Ohm and 0.5 pF only load
* them. The pin current is the sum of the three branch currents at the node.

* inputs: +-50 mV on each pin in antiphase at three output levels, then a 1 MHz tone of
* 20 mV on INP, then on INN
VINP inp_src inp_tone pwl(0 {vdd/2} 2.55u {vdd/2} 2.56u {vdd/2+0.05} 2.8u {vdd/2+0.05}
+ 2.81u {vdd/2-0.05} 3.3u {vdd/2-0.05} 3.31u {vdd/2+0.05} 3.8u {vdd/2+0.05}
+ 3.81u {vdd/2-0.05} 4.05u {vdd/2-0.05} 4.06u {vdd/2})
VINN inn_src inn_tone pwl(0 {vdd/2} 2.55u {vdd/2} 2.56u {vdd/2-0.05} 2.8u {vdd/2-0.05}
+ 2.81u {vdd/2+0.05} 3.3u {vdd/2+0.05} 3.31u {vdd/2-0.05} 3.8u {vdd/2-0.05}
+ 3.81u {vdd/2+0.05} 4.05u {vdd/2+0.05} 4.06u {vdd/2})

* Each tone lasts 1.5 cycles, and the cycle from a quarter cycle in is read, clear of the
* current step at its start. The second source, half a cycle out of phase, cancels the first.
VTONEINP inp_tone inp_stop sin(0 0.02 1meg 4.6u)
VSTOPINP inp_stop 0 sin(0 0.02 1meg 6.1u)
VTONEINN inn_tone inn_stop sin(0 0.02 1meg 6.1u)
VSTOPINN inn_stop 0 sin(0 0.02 1meg 7.6u)

* outputs: common mode at VDD/2, +0.3 V and -0.3 V, then 0.2 V either side of VDD/2 both
* ways, then the 1 MHz tone on OUTP, then on OUTN
VHOLDP outp outp_tone pwl(0 {vdd/2} 3.05u {vdd/2} 3.06u {vdd/2+0.3} 3.55u {vdd/2+0.3}
+ 3.56u {vdd/2-0.3} 4.05u {vdd/2-0.3} 4.06u {vdd/2+0.2} 4.3u {vdd/2+0.2}
+ 4.31u {vdd/2-0.2} 4.55u {vdd/2-0.2} 4.56u {vdd/2})
VHOLDN outn outn_tone pwl(0 {vdd/2} 3.05u {vdd/2} 3.06u {vdd/2+0.3} 3.55u {vdd/2+0.3}
+ 3.56u {vdd/2-0.3} 4.05u {vdd/2-0.3} 4.06u {vdd/2-0.2} 4.3u {vdd/2-0.2}
+ 4.31u {vdd/2+0.2} 4.55u {vdd/2+0.2} 4.56u {vdd/2})
VTONEOUTP outp_tone outp_stop sin(0 0.02 1meg 7.6u)
VSTOPOUTP outp_stop 0 sin(0 0.02 1meg 9.1u)
VTONEOUTN outn_tone 0 sin(0 0.02 1meg 9.1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(inp) v(inn) v(outp) v(outn) i(vinp) i(vinn) i(vholdp) i(vholdn) i(voutp) i(voutn)
+ @coutp[i] @coutn[i] v(ready)
tran 1n 10.4u 0 5n

* currents into the inputs and out of the outputs
let vinp = v(inp)
let vinn = v(inn)
let iinp = -i(vinp)
let iinn = -i(vinn)
let voutp = v(outp)
let voutn = v(outn)
let ioutp = i(vholdp) + i(voutp) + @coutp[i]
let ioutn = i(vholdn) + i(voutn) + @coutn[i]
wrdata pins.dat vinp iinp vinn iinn voutp ioutp voutn ioutn

meas tran t_ready when v(ready)=0.8 rise=1
let ready_us = (t_ready - 0.2u) * 1e6
print ready_us
.endc
.end
