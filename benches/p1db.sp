lna p1db: one tone at the band centre from the 50 ohm port, stepped in level, into the 50 ohm load
.include design.spice
.include board.spice
.include standin.spice
.param vdd=1.8

* Levels from pfirst dBm in pstep dB steps, available from the rsource port, each held for
* 10 periods. A step is a smooth rise in dB over its first 2 periods, and the level is read
* over the last 5. The first level comes up over ramp, as in the two-tone deck.
.param ftone={fcentre} pfirst=-20 pstep=1 count=22
.param ramp=30n lead=60n rise={2/ftone} dwell={10/ftone} periods=5
.param tstep=10p

* One run holds every level. Held for 1 us before its window, or started fresh 24 dB up, a level
* read the same gain within 0.0002 dB on the schematic, so no slow node carries one level into
* the next (doc/compression.md).
.func smooth(s) {s - sin(2*pi*s)/(2*pi)}
.func since(t) {max(t - lead, 0)}
Blevel level 0 V={pfirst} + {pstep}*max(0, floor(since(time)/{dwell}) - 1
+ + smooth(min(since(time) - floor(since(time)/{dwell})*{dwell}, {rise})/{rise}))
Btone tone 0 V=sqrt(8*{rsource}*1e-3*pwr(10, v(level)/10))*(0.5-0.5*cos(pi*min(time, {ramp})/{ramp}))
+ *sin(2*pi*{ftone}*time)
Rsource tone p1 {rsource}
Rload p2 0 {rload}

.csparam tone_hz={ftone} load_ohm={rload} first_dbm={pfirst} step_db={pstep} count={count}
.csparam lead_s={lead} dwell_s={dwell} window_s={periods/ftone} step_s={tstep}
.csparam tstop={lead+count*dwell+0.05n}

* The fundamental moved 0.003 dB from 10 to 5 ps steps, so reltol 1e-4 and 10 ps serve here,
* where the two-tone deck needs 4 ps and 1e-5 for its IM3.
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-9 klu

.control
set num_threads=1
set filetype=binary
echo "p1db_setup: tone $&tone_hz load $&load_ohm first $&first_dbm step $&step_db count $&count lead $&lead_s dwell $&dwell_s window $&window_s tstep $&step_s"
tran $&step_s $&tstop 0 $&step_s
write p1db.raw v(p2) v(level)
echo "p1db_raw: p1db.raw"
.endc
.end
