.subckt nomodel RFIN SA VSS
X0 xcore_x__d0 RFIN__g0 SA__t1
Rw0 SA SA__a 1
Rw1 SA__a SA__t1 2
.ends nomodel
