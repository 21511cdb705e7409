* the bench parameters: written by towline.netlist from design/lna900/design.toml; do not edit

.param lg=9.3n rlg=1.75301
.param la=3.9n rla=0.735133
.param lb=1.5n rlb=0.282743
.param ld=20n rld=3.76991
.param cout=1.5p cblock=100p rsource=50 rload=50
.param fcentre=900e6
.param imain=4.2m iaux=1.4m
.param wrep_main=5 lrep_main=0.15 irep_main=0.21m nrep_main=20 rwire_main=2.5
.param wrep_cas=3.75 lrep_cas=0.15
.param wrep_aux=10 lrep_aux=0.15 irep_aux=0.0233333m nrep_aux=60 rwire_aux=0.88
.param iallowance=0.1m
