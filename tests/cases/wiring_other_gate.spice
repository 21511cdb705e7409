* the hand network plus devices on SA__far (10 ohm out) that are not RFIN fets:
* X2 is gated by RFINB, X3 by xcore_gb, X4 is a resistor and X5 a capacitor;
* counting any of them would move the mean off 2.5
.subckt other RFIN RFINB SA VSS
X0 xcore_x__d0 RFIN__g0 SA__t1 VSS__b0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 xcore_x__d1 RFIN__g1 SA__t2 VSS__b1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 xcore_x__d2 RFINB__g2 SA__far VSS__b2 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 SA__far xcore_gb__g3 xcore_x__d3 VSS__b3 sky130_fd_pr__nfet_01v8 w=10 l=0.15
X4 SA__far RFIN__g4 VSS__b4 sky130_fd_pr__res_xhigh_po_0p69 l=6.4
X5 RFIN__g5 SA__far sky130_fd_pr__cap_mim_m3_1 l=18.6 w=18.6
Rw0 SA SA__a 1
Rw1 SA__a SA__t1 2
Rw2 SA__a SA__t2 4
Rw3 SA SA__far 10
.ends other
