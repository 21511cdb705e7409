lna noise and match before sign-off: ideal bias voltages, source at 290 K, load without noise
.include models.spice
.include cells.spice
.include design.spice
.include board.spice
* vbm_v, vba_v and sbopen of this run
.include point.spice

Vbm vbm 0 {vbm_v}
Vba vba 0 {vba_v}

* On this ngspice a resistor's instance temp=-10.15 gives a noise temperature of 290 K
* at every circuit temperature (temp=16.85 gives 317 K), so the source takes it.
Vemf emf 0 dc 0 ac 1
Rsource emf p1 {rsource} temp=-10.15
Rload p2 0 {rload} noisy=0

.csparam fcentre={fcentre}
.csparam rsource={rsource}
.csparam rload={rload}

.control
set num_threads=1
op
let main_a = i(la)
let aux_a = i(lb)
print main_a aux_a

* a 1 V EMF behind rsource puts 0.5 V incident on port 1
ac lin 1 $&fcentre $&fcentre
let s11 = 2 * v(p1) - 1
let s21 = 2 * v(p2) * sqrt(rsource / rload)
let s11_db = db(s11)
let s21_db = db(s21)
print s11_db s21_db

* every generator's part of the output noise, in V^2/Hz
set sqrnoise
noise v(p2) vemf dec 1 $&fcentre $&fcentre 1
print onoise_spectrum
set filetype=binary
write noise.raw all
.endc
.end
