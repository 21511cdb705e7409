* an nfet instance with one node missing
.subckt lna RFIN SA SB OUT VDD VSS VBM VBA
X2 x gb SB__label1xt51 sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends lna
