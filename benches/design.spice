* the bench parameters: written by towline.netlist from design/lna900/design.toml; do not edit

.param lg=17.9n rlg=3.37407
.param la=2.5n rla=0.471239
.param lb=2.55n rlb=0.480664
.param ld=12.8n rld=2.41274
.param cout=3.65p cblock=100p rsource=50 rload=50
.param fcentre=900e6
.param ftone1=895e6 ftone2=905e6 twindow=200n
.param spstart=100e6 spstop=6000e6 sppoints=591
.param imain=4.49m iaux=0.32m
.param wrep_main=5 lrep_main=0.15 irep_main=0.121351m nrep_main=37 rwire_main=1.61
.param wrep_cas=4.667 lrep_cas=0.15
.param wrep_aux=10 lrep_aux=0.15 irep_aux=0.005m nrep_aux=64 rwire_aux=0.86
.param iallowance=0.1m
