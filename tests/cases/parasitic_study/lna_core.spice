* lna_core of two fingers a device, for the parasitic study's tests
.subckt lna_core RFIN SA SB OUT VDD VSS VBM VBA
XMA1 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA2 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC1 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC2 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMB1 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB2 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB3 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XCEX1 RFIN SA sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
XCEX2 RFIN SA sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
XCC1 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC2 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=27
XRGA VBM RFIN VSS sky130_fd_pr__res_xhigh_po W=0.69 L=6.4
XRGB VBA GB VSS sky130_fd_pr__res_xhigh_po W=0.69 L=12.8
.ends lna_core
