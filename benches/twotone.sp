lna two-tone: tones 5 MHz under and over the band centre from the 50 ohm port, IM3 15 MHz either side
.include design.spice
.include board.spice
.include standin.spice
.param vdd=1.8
.include tones.spice

.control
set num_threads=1
set filetype=binary
* bias currents of this run, for the spread over the mismatch samples
op
let main_ma = 1e3 * i(la)
let aux_ma = 1e3 * i(lb)
print main_ma aux_ma

echo "twotone_setup: f1 $&tone1_hz f2 $&tone2_hz load $&load_ohm start $&start_s window $&window_s step $&step_s"
foreach level -60
  alterparam pin=$level
  reset
  tran $&step_s $&tstop $&tsave $&step_s
  write twotone{$level}.raw v(p2)
  echo "twotone_level: pin $level sbopen 0 raw twotone{$level}.raw"
end
.endc
.end
