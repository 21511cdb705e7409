* the hand netlist with a capacitor on a net that the models do not know
.subckt lna RFIN SA SB OUT VDD VSS VBM VBA
X0 xcore_x__d0 RFIN__g0 SA__s0 VSS__b0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 xcore_x__d1 xcore_gb__g1 SB__s1 VSS__b1 sky130_fd_pr__nfet_01v8 w=10 l=0.15
X2 OUT__d2 VDD__g2 xcore_x__s2 VSS__b2 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 RFIN__p3 SA__p3 sky130_fd_pr__cap_mim_m3_1 l=18.6 w=18.6
X4 xcore_gb__p4 SA__p4 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Rw0 SA SA__s0 2
Rw1 SA SA__p3 1
Rw2 SA SA__p4 1
Rw3 SB SB__s1 3
Rw4 RFIN RFIN__g0 40
Rw5 RFIN RFIN__p3 6
Rw6 xcore_gb__p4 xcore_gb__g1 30
Rw7 VDD VDD__g2 50
Cw0 SA__s0 VSS 2e-15
Cw1 SA VSS__b0 3e-15
Cw2 RFIN__g0 SA__p3 5e-15
Cw3 xcore_x__d0 SB__s1 1e-15
Cw4 xcore_gb__g1 VSS 4e-15
Cw5 OUT__d2 VDD 6e-15
Cw6 xcore_x__s2 VSS 7e-15
Cw7 RFIN xcore_y__q0 8e-15
Cw8 SB VSS 9e-15
.ends lna
