.subckt joined RFIN SA VSS
X0 xcore_x__d0 RFIN__g0 SA__t1 VSS__b0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw0 SA SA__a 1
Rw1 SA__a SA__t1 2
Rw2 SA__t1 VSS__b0 4
.ends joined
