* Wiring capacitance test case for scripts/net_caps.py
.subckt pair VDD VSS G D IN
Cw0 G VSS 2e-15
Cw1 G D 0.5e-15
Cw2 IN G 3e-15
Cw3 D VSS 1e-15
Cw4 G D 0.25e-15
X0 IN G sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends pair
