* two tones from the 50 ohm port into the 50 ohm load, for the two-tone and cancel benches

* Two tones of pin dBm each, available from the rsource port, raised over the first
* ramp: a tone switched on at once kicks the slow gate-bias network (R_GA with
* C_BLOCK, about 2 us) and its leakage reads near -110 dBc in the window.
.param pin=-60 f1={ftone1} f2={ftone2} ramp=50n
.param amp={sqrt(8*rsource*1e-3*pwr(10,pin/10))}
Btone1 tone1 0 V={amp}*(0.5-0.5*cos(pi*min(time,{ramp})/{ramp}))*sin(2*pi*{f1}*time)
Btone2 tone2 tone1 V={amp}*(0.5-0.5*cos(pi*min(time,{ramp})/{ramp}))*sin(2*pi*{f2}*time)
Rsource tone2 p1 {rsource}
Rload p2 0 {rload}

* The design's coherent window, 200 ns at a centre of 900 MHz (179 and 181 periods of the
* tones). ngspice's first saved point falls just after tstart, so the run saves from 0.1 ns
* early and ends 0.05 ns late.
.param tstep=4p start=100n window={twindow}
.csparam tone1_hz={f1} tone2_hz={f2} load_ohm={rload}
.csparam step_s={tstep} start_s={start} window_s={window}
.csparam tstop={start+window+0.05n} tsave={start-0.1n}

* 4 ps steps on the extracted block at -60 dBm, where halving the step moved every reading at tt
* by under 0.2 dB; at -50 dBm 4 ps missed 2 ps by over 2 dB, and reltol 1e-5 gave a lower floor
* than 1e-6 (doc/twotone.md). Schematic runs take 0.625 ps (towline.benchrun).
.options method=trap reltol=1e-5 abstol=1e-12 vntol=1e-9 klu
