* Two DC input levels after READY, shared by the func and gm decks
* 0.2 us of SLEEP before PD falls (the harness default is 0.5 us); READY comes 2.03 us later.
* The SLEEP state is the operating point at time zero, so a shorter SLEEP moves no figure
* (the wake-up after 50 us of SLEEP reads the same release levels), and these two decks run
* most often in sign-off.
.param tpd=0.2u

* inputs at mid-supply through release, +50 mV differential on each pin from 3.0 us,
* -50 mV from 3.4 us; Gm is read 0.15 us after each step, over 0.2 us
VINP inp_src 0 pwl(0 {vdd/2} 2.3u {vdd/2} 2.31u {vdd/2+0.05} 2.7u {vdd/2+0.05} 2.71u {vdd/2-0.05})
VINN inn_src 0 pwl(0 {vdd/2} 2.3u {vdd/2} 2.31u {vdd/2-0.05} 2.7u {vdd/2-0.05} 2.71u {vdd/2+0.05})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(inp) v(inn) i(voutp) i(voutn) v(ready) v(xdut.vf2) v(xdut.e)
* steps of 5 ns at most between events: the same Gm to 1e-5 as 1 ns, 14 % less CPU
tran 1n 3.06u 0 5n
let vin = v(inp) - v(inn)
let iout = i(voutp) - i(voutn)
wrdata levels.dat vin iout
meas tran t_ready when v(ready)=0.8 rise=1
let ready_us = (t_ready - 0.2u) * 1e6
print ready_us
meas tran vf2 find v(xdut.vf2) at=3.05u
meas tran e find v(xdut.e) at=3.05u

* common-mode output current out of the pins, mean of the two Gm windows of opposite input
let icm = (i(voutp) + i(voutn)) / 2
meas tran icm_a avg icm from=2.46u to=2.66u
meas tran icm_b avg icm from=2.86u to=3.06u
let icm_ua = 1e6 * (icm_a + icm_b) / 2
print icm_ua
.endc
