* The bias stand-in as it was before its servos had a pole: gain 1000 straight onto the gates
* Bias stand-in until lna_bias exists. Each replica takes its current from an ideal
* source, and a servo of gain 1000 moves its gate until the replica carries all of it.
* The main replica sits under a cascode replica, whose source rx is a copy of V_X, and
* the aux replica's drain is held at rx. The servos draw no supply current.
* Runs on the schematic, which has no pin wiring, take wiring=0.
.param wiring=1
Imain vdd rtop {irep_main}
Xrepcas rtop vdd rx 0 sky130_fd_pr__nfet_01v8 W={wrep_cas} L={lrep_cas}
Xrepmain rx vbm rsm 0 sky130_fd_pr__nfet_01v8 W={wrep_main} L={lrep_main}
Rrepmain rsm 0 {nrep_main*(rla+wiring*rwire_main)}
Evbm vbm 0 rtop vdd 1000
Iaux vdd rdb {irep_aux}
Xrepaux rdb vba rsb 0 sky130_fd_pr__nfet_01v8 W={wrep_aux} L={lrep_aux}
Rrepaux rsb 0 {nrep_aux*(rlb+wiring*rwire_aux)}
Evba vba 0 rdb rx 1000
