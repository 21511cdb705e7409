* lna_core in the shape that towline netlist writes it
.subckt lna_core RFIN SA SB OUT VDD VSS VBM VBA
XMA1 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMB1 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB2 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
.ends lna_core
