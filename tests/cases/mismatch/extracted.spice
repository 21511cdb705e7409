* lna, in the shape that Magic's extraction writes it
.subckt lna RFIN SA SB OUT VDD VSS VBM VBA
X0 xcore_x__a_87_0t73 VDD__label7xt31 OUT__label5xt26 VSS__label6xt75 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X1 xcore_gb__a_6733_n507t11 SA__label4xt48 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X2 xcore_x__a_87_0t51 xcore_gb__a_6733_n507t59 SB__label1xt51 VSS__label6xt51 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X3 SB__label1xt18 xcore_gb__a_6733_n507t52 xcore_x__a_87_0t18 VSS__label6xt18 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X4 xcore_x__a_87_0t113 RFIN__label0xt27 SA__label4xt3 VSS__label6xt117 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X5 xcore_x__a_87_0t9 VBA__label2xt1 SBX__label9xt1 VSS__label6xt1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X6 SB__label1xt3 xcore_gb__a_6733_n507t3 xcore_x__a_87_0t3 VSS__label6xt3 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.3
R0 SB__label1xt51 SB__label1xt18 0.52
.ends lna
