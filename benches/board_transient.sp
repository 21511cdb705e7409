lna board transient: two tones into the board and the bias stand-in, 2 ns at 2.5 ps
.include models.spice
.include cells.spice
.include design.spice
.include board.spice
.include standin.spice
* wiring of this run, after the stand-in's own
.include run.spice

* Two tones of -30 dBm each, 5 MHz under and over the band centre, raised over the first 0.5 ns
.param pin=-30 f1={ftone1} f2={ftone2}
.param amp={sqrt(8*rsource*1e-3*pwr(10,pin/10))}
Btone1 tone1 0 V={amp}*(0.5-0.5*cos(pi*min(time,0.5n)/0.5n))*sin(2*pi*{f1}*time)
Btone2 tone2 tone1 V={amp}*(0.5-0.5*cos(pi*min(time,0.5n)/0.5n))*sin(2*pi*{f2}*time)
Rsource tone2 p1 {rsource}
Rload p2 0 {rload}

* the two-tone settings; abstol below 1e-12 stops the B sources at the first ramp steps
.options method=trap reltol=1e-6 abstol=1e-12 vntol=1e-9

.control
set num_threads=1
op
let vbm_op = v(vbm)
let vba_op = v(vba)
print vbm_op vba_op

tran 2.5p 2n 0 2.5p
set filetype=binary
write tran.raw v(p2) v(vbm) v(vba)
.endc
.end
