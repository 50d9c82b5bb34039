RC step whose control section comes from an included file
V1 in 0 pulse(0 1 1n 1n 1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.include control.inc
.end
