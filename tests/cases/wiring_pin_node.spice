* X0 has its source on the port node itself, so only t2's 0.5 A runs in the 1 ohm:
* V(SA) = 0, V(a) = 0.5, V(t2) = 0.5 + 4 * 0.5 = 2.5, mean 1.25, largest 2.5
.subckt pinnode RFIN SA VSS
X0 xcore_x__d0 RFIN__g0 SA VSS__b0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 xcore_x__d1 RFIN__g1 SA__t2 VSS__b1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw0 SA SA__a 1
Rw2 SA__a SA__t2 4
.ends pinnode
