* board around lna: supply, package and off-tile parts; ports at p1 and p2

* supply, with a bond wire of lpkg and rpkg on each supply pin
.param lpkg=1n rpkg=0.1
Vsup vdd 0 {vdd}
Lpkgdd vdd pkgdd {lpkg}
Rpkgdd pkgdd vddpin {rpkg}
Lpkgss vsspin pkgss {lpkg}
Rpkgss pkgss 0 {rpkg}

* input side, DC block and L_G
Cblock p1 ng {cblock}
Lg ng lgr {lg}
Rlg lgr rfin {rlg}

Xdut rfin sa sb out vddpin vsspin vbm vba lna

* degeneration, and the load on the board supply
La sa lar {la}
Rla lar 0 {rla}
* sbopen=1 leaves SB open (the aux path removed); 1e12 ohm keeps the node defined
.param sbopen=0
Lb sb lbr {lb}
Rlb lbr 0 {sbopen ? 1e12 : rlb}
Ld vdd ldr {ld}
Rld ldr out {rld}
Cout out p2 {cout}
