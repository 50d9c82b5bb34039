* Sequencer bench: supply, clock and PD sources with light output loads

* Gear integration and a tight relative tolerance, because with the defaults the
* kit flops glitched on the falling clock edge at 0.5 ns steps
.option method=gear reltol=1e-4

Vdd vdd 0 {supply}

* Clock edges sit 75 ns after each 100 ns boundary, away from the PD edge
Vclk clk_source 0 pulse(0 {supply} 75n 1n 1n 49n 100n)
Rclk clk_source clk 1k

* PD falls at 0.6 us and rises again at 3.3 us
Vpd pd_source 0 pwl(0 {supply} 0.6u {supply} 0.601u 0 3.3u 0 3.301u {supply})
Rpd pd_source pd 1k

Xseq vdd 0 clk pd bias_en bias_en_n fg_reset fg_reset_n tune tune_n plate plate_n ready healm_seq

* Switch gate loads
Cbias bias_en 0 5f
Cbias_n bias_en_n 0 5f
Cfg fg_reset 0 5f
Cfg_n fg_reset_n 0 5f
Ctune tune 0 5f
Ctune_n tune_n 0 5f
Cplate plate 0 5f
Cplate_n plate_n 0 5f
Cready ready 0 5f
