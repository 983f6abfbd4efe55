RC step for the raw reader test, plain ngspice without the PDK
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u
.end
