lna two-tone before layout: the schematic with ideal bias voltages, tones at f1 and f2
.include models.spice
.include cells.spice
.include design.spice
.include board.spice
* vbm_v, vba_v, sbopen, pin, f1, f2, tstep and window of this run
.include point.spice
.csparam tstep_s={tstep} tstop_s={100n+window+0.05n}

Vbm vbm 0 {vbm_v}
Vba vba 0 {vba_v}

* Two tones of pin dBm each, available from the rsource port. Each is raised over the
* first 50 ns, since a tone switched on at once kicks the slow bias network (R_GA with
* C_BLOCK, about 2 us) and its leakage reads near -110 dBc in the window.
.param amp={sqrt(8*rsource*1e-3*pwr(10,pin/10))}
Btone1 tone1 0 V={amp}*(0.5-0.5*cos(pi*min(time,50n)/50n))*sin(2*pi*{f1}*time)
Btone2 tone2 tone1 V={amp}*(0.5-0.5*cos(pi*min(time,50n)/50n))*sin(2*pi*{f2}*time)
Rsource tone2 p1 {rsource}
Rload p2 0 {rload}

* Unit AC current out of node X, the current that the predictor gives, for the
* transimpedance to the load at both tones and both products. ngspice takes the flattened
* name of the node inside the cell.
Iprobe xdut.xcore.x 0 dc 0 ac 1

* abstol below 1e-12 stops the B sources at the first ramp steps
.options method=trap reltol=1e-6 abstol=1e-12 vntol=1e-9

.control
set num_threads=1
op
let main_a = i(la)
let aux_a = i(lb)
let vx = v(xdut.xcore.x)
print main_a aux_a vx

* both products and both tones; towline.compare writes these lines for the design's tones
ac lin 4 885e6 915e6
meas ac zt885 find vm(p2) at=885e6
meas ac zt895 find vm(p2) at=895e6
meas ac zt905 find vm(p2) at=905e6
meas ac zt915 find vm(p2) at=915e6

* 100 ns to settle, then the coherent window at the schematic's step; ngspice's first
* saved point falls just after tstart, so the run starts 0.1 ns early and ends 0.05 ns late
tran $&tstep_s $&tstop_s 99.9n $&tstep_s
set filetype=binary
write tran.raw v(p2)
.endc
.end
