* Healm bias: IB = VREF/R_B, mirror and cascode lines, follower reset level, V_E0
.subckt healm_bias VDD VSS VREF BIAS_EN BIAS_EN_N PB NB NC PC VFOL VE0

* R_B, eight core resistor units
xrb1 rtop rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrb6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrb7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrb8 rb7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9.6

* VREF amplifier, output is NB
* The tails run from NB itself, so the start-up pull below is what wakes them.
* Their current is also what pulls NB back down after the start-up has overshot it, but at
* W = 6 um they left the amplifier short of gain at ss_cold, where IB sat 3.5 % low.
xma1 na1 VREF sa VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 NB rtop sb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 na1 na1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma4 NB na1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma5 sa NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma6 sb NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Split tails with 100 kOhm between the sources cut the pair's gm by about 8,
* because the loop through MD1 and R_B adds a gain of about 12.
xrdeg sa sb VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Driven sink with cascode, copies of the core units, into the PB diode
xmd1 nd NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd2 PB NC nd VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpd PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PB copy forcing VREF across R_B
xmpr rtop PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Start-up, pulls NB and NC up until an IB/4 copy beats a 2 uA sink
* The sink's gate is on VREF so its current barely moves with supply.
xmsq q PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsn q VREF qs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmse qs BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb NB q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsc NC q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NC, IB/4 into a narrow diode
* W=1 L=1.2 puts the sink's bottom device about 50 mV past VDSAT at every corner.
xmncp NC PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PC, output cascode density diode below a 0.22 V drop
* W=2.5 at IB/4 matches the W=40 cascode at 200 uA.
xrpc1 VDD rp1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrpc2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrpc3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrpc4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrpc5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrpc6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xrpc7 rp6 pcs VSS sky130_fd_pr__res_high_po w=1.41 l=9.6
xmpc PC PC pcs VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpcn PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Follower replica, IB with its source on 0.5 R
* l=41.6 is 4 units once the unit's contact resistance is counted. X near 0.5 V gives the
* X sink's cascode room at ff_hot: its conductance adds g X to MI's current, four times more
* per unit of iR in the main pair than in the replica, and at X = 0.39 V that alone put the
* main pair's Gm 3.7 % above the replica's at ff_hot.
* A quarter-scale replica read 16 mV high from the W=10 pfet copy, so it stays full size.
xmfp fg PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmfr fg fg fs VSS sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xrf fs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.6

* VFOL buffer, current-mirror OTA with 8x output
* Short-L pfet diodes keep the input pair out of triode at ss_cold.
xmb1 ba fg bt VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 bb VFOL bt VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb3 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb4 bb bb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb5 bn bb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb6 bn bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb7 bt NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbu1 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbu2 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbu3 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbu4 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbu5 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbu6 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbu7 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbu8 VFOL ba VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbd1 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd2 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd3 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd4 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd5 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd6 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd7 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd8 VFOL bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V_E0 buffer of VREF, same OTA with 12x output
* Its gm of about 1.2 mS and 12 pF hold a 10 uA load step to a few millivolts. Input at
* 1.0 V leaves room for L=0.5 pfets here, which the 1.2 V VFOL input does not.
* With 6 pF the output pole came too close to the mirror pole on ea, which carries 13 gates:
* VE0 overshot a 50 mV step by 9.8 % at ss_cold, 0.9 % with 12 pF.
xme1 ea VREF et VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme2 eb VE0 et VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme3 ea ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme4 eb eb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme5 en eb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xme6 en en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme7 et NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmeu1 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu2 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu3 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu4 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu5 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu6 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu7 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu8 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu9 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu10 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu11 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmeu12 VE0 ea VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmed1 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed2 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed3 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed4 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed5 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed6 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed7 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed8 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed9 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed10 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed11 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmed12 VE0 en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xce0 VE0 VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xce1 VE0 VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* SLEEP pulls to the off rails
xspb PB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspc PC BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq q BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnb NB BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnc NC BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfol VFOL BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xse0 VE0 BIAS_EN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
