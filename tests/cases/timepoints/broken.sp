A deck that ngspice cannot run: a node with no DC path
V1 in 0 1
C1 in out 1p
C2 out 0 1p
R1 out x 1k
.control
op
quit 1
.endc
.end
