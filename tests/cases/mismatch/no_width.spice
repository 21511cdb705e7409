* an nfet instance without its width
.subckt lna RFIN SA SB OUT VDD VSS VBM VBA
X2 x gb SB__label1xt51 VSS sky130_fd_pr__nfet_01v8 l=0.15
.ends lna
