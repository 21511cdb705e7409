* lna for the parasitic study's tests, in the form Magic extracts it
.subckt lna RFIN SA SB OUT VDD VSS VBM VBA
X0 xcore_x__a_87_0t1 RFIN__label0xt1 SA__label4xt1 VSS__label6xt1 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X1 SA__label4xt2 RFIN__label0xt2 xcore_x__a_87_0t2 VSS__label6xt2 sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.5 as=0.7 ps=5.28 w=5 l=0.15
X2 xcore_x__a_87_0t3 VDD__label7xt1 OUT__label5xt1 VSS__label6xt3 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X3 OUT__label5xt2 VDD__label7xt2 xcore_x__a_87_0t4 VSS__label6xt4 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X4 xcore_x__a_87_0t5 xcore_gb__a_6733_n507t1 SB__label1xt1 VSS__label6xt5 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X5 SB__label1xt2 xcore_gb__a_6733_n507t2 xcore_x__a_87_0t6 VSS__label6xt6 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15
X6 xcore_x__a_87_0t7 xcore_gb__a_6733_n507t3 SB__label1xt3 VSS__label6xt7 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=2.9 ps=20.6 w=10 l=0.15
X7 xcore_gb SA__label4xt3 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
R0 SA__label4xt1 SA__label4xt2 0.5
C0 SA__label4xt1 VSS 1e-15
.ends
