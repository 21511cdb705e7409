* lna_core: written by towline.netlist from design/lna900/design.toml; do not edit
.subckt lna_core RFIN SA SB OUT VDD VSS VBM VBA
XMA1 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA2 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA3 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA4 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA5 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA6 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA7 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA8 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA9 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA10 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA11 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA12 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA13 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA14 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA15 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA16 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA17 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA18 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA19 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA20 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA21 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA22 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA23 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA24 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA25 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA26 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA27 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA28 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA29 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMA30 X RFIN SA VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC1 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC2 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC3 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC4 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC5 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC6 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC7 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC8 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC9 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC10 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC11 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC12 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC13 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC14 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC15 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC16 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC17 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC18 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC19 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC20 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC21 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC22 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC23 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC24 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC25 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC26 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC27 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC28 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC29 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMC30 OUT VDD X VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMB1 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB2 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB3 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB4 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB5 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB6 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB7 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB8 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB9 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB10 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB11 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB12 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB13 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB14 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB15 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB16 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB17 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB18 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB19 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB20 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB21 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB22 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB23 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB24 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB25 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB26 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB27 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB28 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB29 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB30 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB31 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB32 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB33 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB34 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB35 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB36 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB37 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB38 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB39 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB40 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB41 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB42 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB43 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB44 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB45 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB46 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB47 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB48 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB49 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB50 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB51 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB52 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB53 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB54 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB55 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB56 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB57 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB58 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB59 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB60 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB61 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB62 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB63 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB64 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB65 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XMB66 X GB SB VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15
XCEX1 RFIN SA sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
XCEX2 RFIN SA sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
XCC1 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC2 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC3 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC4 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC5 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC6 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC7 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC8 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC9 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC10 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC11 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC12 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC13 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC14 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC15 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCC16 GB SA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=27
XCD2 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=27
XCD3 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=27
XCD4 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=27
XRGA VBM RFIN VSS sky130_fd_pr__res_xhigh_po W=0.69 L=6.4
XRGB VBA GB VSS sky130_fd_pr__res_xhigh_po W=0.69 L=12.8
.ends lna_core
