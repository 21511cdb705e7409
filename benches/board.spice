* board around lna: supply, package, bias stand-in and off-tile parts; ports at p1 and p2

* supply, with a bond wire of lpkg and rpkg on each supply pin
.param lpkg=1n rpkg=0.1
Vsup vdd 0 {vdd}
Lpkgdd vdd pkgdd {lpkg}
Rpkgdd pkgdd vddpin {rpkg}
Lpkgss vsspin pkgss {lpkg}
Rpkgss pkgss 0 {rpkg}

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

* input side, DC block and L_G
Cblock p1 ng {cblock}
Lg ng lgr {lg}
Rlg lgr rfin {rlg}

Xdut rfin sa sb out vddpin vsspin vbm vba lna

* degeneration, and the load on the board supply
La sa lar {la}
Rla lar 0 {rla}
Lb sb lbr {lb}
Rlb lbr 0 {rlb}
Ld vdd ldr {ld}
Rld ldr out {rld}
Cout out p2 {cout}
