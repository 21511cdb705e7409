* the hand network with t2 listed first: mean 2.5, largest 3
.subckt reversed RFIN SA VSS
X0 xcore_x__d1 RFIN__g1 SA__t2 VSS__b1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 xcore_x__d0 RFIN__g0 SA__t1 VSS__b0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw0 SA__a SA__t2 4
Rw1 SA__a SA__t1 2
Rw2 SA SA__a 1
.ends reversed
