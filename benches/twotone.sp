lna two-tone: tones at 895 and 905 MHz from the 50 ohm port, IM3 at 885 and 915 MHz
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
