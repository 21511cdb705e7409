* the bench parameters: written by towline.netlist from design/lna900/design.toml; do not edit

.param lg=19.3n rlg=3.63796
.param la=2.8n rla=0.527788
.param lb=3.1n rlb=0.584336
.param ld=36.7n rld=6.91779
.param cout=3.95p cblock=100p rsource=50 rload=50
.param fcentre=900e6
.param imain=3.57m iaux=0.265m
.param wrep_main=5 lrep_main=0.15 irep_main=0.119m nrep_main=30 rwire_main=2.5
.param wrep_cas=4.654 lrep_cas=0.15
.param wrep_aux=10 lrep_aux=0.15 irep_aux=0.00401515m nrep_aux=66 rwire_aux=0.88
.param iallowance=0.1m
