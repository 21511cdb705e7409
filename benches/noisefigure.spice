* source, load and noise figure at fcentre, shared by the noise bench and its attenuator check

* The source resistor is noiseless, and the figure adds its noise at 290 K as 4kTR. ngspice 45 holds a
* resistor at the circuit's temperature, dtemp adds to that, and temp=X gives TNOM + X whatever the .temp
* (temp=16.85 is 317 K, and temp=-10.15 is 290 K only while TNOM stays at 27 C).
Vsource drive 0 dc 0 ac 1
Rsource drive p1 {rsource} noisy=0

* the output termination's noise is no part of the two-port's noise figure
Rload p2 0 {rload} noisy=0

.csparam rsource={rsource}
.csparam fcentre={fcentre}

.control
set num_threads=1
noise v(p2) vsource lin 1 $&fcentre $&fcentre

* inoise is the output noise over the gain from the source's EMF, which the source's own noise shares,
* so F = 1 + inoise^2 / 4kTR at 290 K
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * boltz * 290 * rsource))
print nf_db
.endc
