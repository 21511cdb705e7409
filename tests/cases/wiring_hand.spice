* SA - 1 ohm - a, a - 2 ohm - t1, a - 4 ohm - t2, with 0.5 A drawn at t1 and at t2:
* V(a) = 1 V, V(t1) = 1 + 2 * 0.5 = 2 V, V(t2) = 1 + 4 * 0.5 = 3 V, mean 2.5, largest 3
.subckt hand RFIN SA VSS
X0 xcore_x__d0 RFIN__g0 SA__t1 VSS__b0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 xcore_x__d1 RFIN__g1 SA__t2 VSS__b1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw0 SA SA__a 1
Rw1 SA__a SA__t1 2
Rw2 SA__a SA__t2 4
Rw3 RFIN RFIN__g0 0.5
Rw4 RFIN RFIN__g1 0.5
Cw0 SA__a RFIN__g0 1e-15
.ends hand
