* Two DC input levels after READY, shared by the func and gm decks

* inputs at mid-supply through release, then +-50 mV on each pin
VINP inp_src 0 pwl(0 {vdd/2} 3.6u {vdd/2} 3.61u {vdd/2+0.05} 4.0u {vdd/2+0.05} 4.01u {vdd/2-0.05})
VINN inn_src 0 pwl(0 {vdd/2} 3.6u {vdd/2} 3.61u {vdd/2-0.05} 4.0u {vdd/2-0.05} 4.01u {vdd/2+0.05})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(inp) v(inn) i(voutp) i(voutn) v(ready) v(xdut.vf2) v(xdut.e)
* steps of 5 ns at most between events: the same Gm to 1e-5 as 1 ns, 14 % less CPU
tran 1n 4.4u 0 5n
let vin = v(inp) - v(inn)
let iout = i(voutp) - i(voutn)
wrdata levels.dat vin iout
meas tran t_ready when v(ready)=0.8 rise=1
let ready_us = (t_ready - 0.5u) * 1e6
print ready_us
meas tran vf2 find v(xdut.vf2) at=4.4u
meas tran e find v(xdut.e) at=4.4u
.endc
