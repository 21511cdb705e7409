lna cancel: the two-tone sweep with the aux path and with SB open
.include design.spice
.include board.spice
.include standin.spice
.param vdd=1.8
.include tones.spice

.control
set num_threads=1
set filetype=binary
echo "twotone_setup: f1 $&tone1_hz f2 $&tone2_hz load $&load_ohm start $&start_s window $&window_s step $&step_s"
foreach open 0 1
  foreach level -60
    alterparam sbopen=$open
    alterparam pin=$level
    reset
    tran $&step_s $&tstop $&tsave $&step_s
    write cancel{$open}{$level}.raw v(p2)
    echo "twotone_level: pin $level sbopen $open raw cancel{$open}{$level}.raw"
  end
end
.endc
.end
