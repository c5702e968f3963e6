a deck ngspice refuses: it calls a subcircuit that does not exist
v1 a 0 1
x1 a nowhere_subcircuit
.tran 1p 10p
.end
