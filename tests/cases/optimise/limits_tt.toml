# The locked specification's rows with the typical corner alone, for a short sizing run of a
# second input (tests/test_band_centre.py).
# Specification of the 900 MHz IM3-cancelled cascode LNA and its bias block.
# Supply range is 1.8 V +-5 %. Process extremes carry their own supply end and
# matching resistor and capacitor corner, so each is the worse case for its rows.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "s11"
figure = "sp.s11_db"
max = -10
unit = "dB"
about = "input reflection at 900 MHz, 50 ohm source"
cell = "lna"

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 8
unit = "dB"
about = "forward gain at 900 MHz into 50 ohm"
cell = "lna"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4
unit = "dB"
about = "noise figure at 900 MHz from a 50 ohm source"
cell = "lna"

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = 5
unit = "dBm"
about = "two-tone IIP3, tones at 895 and 905 MHz, IM3 at 885 and 915 MHz"
cell = "lna"

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 6
unit = "mA"
about = "total supply current of core and bias block"
cell = "lna"

[[spec]]
name = "iip3_gain"
figure = "cancel.iip3_gain_db"
min = 10
unit = "dB"
about = "IIP3 with the auxiliary path over IIP3 with it removed"
cell = "lna"
corners = ["tt"]
reason = "the specification states the cancellation gain at the typical corner only"

[[spec]]
name = "iip3_mismatch"
figure = "twotone.iip3_dbm"
min = 5
unit = "dBm"
about = "two-tone IIP3 in each of 30 fixed-seed mismatch samples"
cell = "lna"
samples = 30

[[spec]]
name = "stability"
figure = "sp.mu_min"
min = 1
about = "least Edwards-Sinsky mu from 0.1 to 6 GHz, unconditional stability"
cell = "lna"

[[spec]]
name = "startup"
figure = "startup.iref_ratio"
min = 0.9
about = "reference current 20 us after a 10 us supply ramp, over its settled value"
cell = "lna"

# Stretch rows

[[spec]]
name = "iip3_target"
figure = "twotone.iip3_dbm"
min = 15
unit = "dBm"
about = "two-tone IIP3 aimed for at typical"
cell = "lna"
stretch = true
corners = ["tt"]
reason = "the specification states this target at the typical corner only"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -5
unit = "dBm"
about = "input 1 dB compression point at 900 MHz"
cell = "lna"
stretch = true

[[spec]]
name = "area"
figure = "lna.area_um2"
max = 20000
unit = "um2"
about = "core area of the block with its bias, inductors off-tile"
stretch = true
