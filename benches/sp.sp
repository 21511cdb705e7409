lna sp: S-parameters with 50 ohm ports and the off-tile parts
.include design.spice
.include board.spice
.include standin.spice
.param vdd=1.8

Vport1 p1 0 dc 0 ac 1 portnum 1 z0 {rsource}
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 {rload}

* Terminations of the .ac runs. They sit at 1e9 ohm during sp and take rsource
* and rload by alter for the .ac runs, where the ports in turn go to 1e9 ohm, so
* each port sees the same 1e9 ohm shunt in both analyses.
Rterm1 p1 drive1 1e9
Vdrive1 drive1 0 dc 0 ac 0
Rterm2 p2 drive2 1e9
Vdrive2 drive2 0 dc 0 ac 0

* wrs2p takes the reference impedance of the file from a vector named rbase
.csparam rbase={rload}
.csparam rsource={rsource}
.csparam rload={rload}
.csparam fcentre_hz={fcentre} spstart_hz={spstart} spstop_hz={spstop} sppoints={sppoints}

.control
* 10 MHz steps from about 0.1 GHz to at least 6 GHz, through the band centre (design.spice)
sp lin $&sppoints $&spstart_hz $&spstop_hz
let s11db = db(s_1_1)
let s21db = db(s_2_1)
meas sp s11_db find s11db at=$&fcentre_hz
meas sp s21_db find s21db at=$&fcentre_hz
wrs2p lna.s2p

* ports open, own terminations in
alter vport1 acmag=0
alter vport1 z0=1e9
alter vport2 z0=1e9
alter rterm1 = rsource
alter rterm2 = rload

* A 2 V drive behind the termination puts 1 V incident on the port.
* forward drive
alter vdrive1 acmag=2
ac lin $&sppoints $&spstart_hz $&spstop_hz
let s11 = v(p1) - 1
let s21 = v(p2) * sqrt(rsource / rload)
set forward = $curplot

* reverse drive
alter vdrive1 acmag=0
alter vdrive2 acmag=2
ac lin $&sppoints $&spstart_hz $&spstop_hz
let s22 = v(p2) - 1
let s12 = v(p1) * sqrt(rload / rsource)
let s11 = {$forward}.s11
let s21 = {$forward}.s21

* .ac data and the resistances behind them
set wr_singlescale
set wr_vecnames
wrdata lna_ac.txt s11 s21 s12 s22
print rsource rload fcentre_hz
.endc
.end
