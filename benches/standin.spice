* Bias stand-in until lna_bias exists. Each replica takes its current from an ideal
* source, and a servo of gain 1000 moves its gate until the replica carries all of it.
* The main replica sits under a cascode replica, whose source rx is a copy of V_X, and
* the aux replica's drain is held at rx. The servos draw no supply current.
* Runs on the schematic, which has no pin wiring, take wiring=0.
.param wiring=1

* Each servo drives its gate through 1 kohm into 1 uF, a pole at 160 Hz, because without a pole every
* transient stopped at 30 ps. The loops keep over 70 degrees of margin, and at 900 MHz the gates sit on 1 uF.
* The limits of 0 and vdd keep the op off a false point with a gate at tens of kV.

* main replica and its servo
Imain vdd rtop {irep_main}
Xrepcas rtop vdd rx 0 sky130_fd_pr__nfet_01v8 W={wrep_cas} L={lrep_cas}
Xrepmain rx vbm rsm 0 sky130_fd_pr__nfet_01v8 W={wrep_main} L={lrep_main}
Rrepmain rsm 0 {nrep_main*(rla+wiring*rwire_main)}
Bservomain servomain 0 V=max(0, min({vdd}, 1000*(v(rtop)-v(vdd))))
Rservomain servomain vbm 1k
Cservomain vbm 0 1u

* aux replica and its servo
Iaux vdd rdb {irep_aux}
Xrepaux rdb vba rsb 0 sky130_fd_pr__nfet_01v8 W={wrep_aux} L={lrep_aux}
Rrepaux rsb 0 {nrep_aux*(rlb+wiring*rwire_aux)}
Bservoaux servoaux 0 V=max(0, min({vdd}, 1000*(v(rdb)-v(rx))))
Rservoaux servoaux vba 1k
Cservoaux vba 0 1u

* lna_bias allowance: reference and mirror branches, drawn through the supply pins
* since the block will hold them
Iallowance vddpin vsspin {iallowance}
