* a finger of M_B whose width is not a number
.subckt lna RFIN SA SB OUT VDD VSS VBM VBA
X2 x gb SB__label1xt51 VSS sky130_fd_pr__nfet_01v8 ad=1.4 w=ten l=0.15
.ends lna
