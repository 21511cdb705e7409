# Parasitics for the parasitic study's tests, one capacitance in each group at least.
netlist = "tests/cases/parasitic_study/extracted.spice"

[wiring]
sa_main = 1.5
sb_aux = 0.75
c_ex = 9.0
gate_main = 16.0
gate_aux = 22.0
gate_cascode = 25.0

[route]
main = 3.0
aux = 9.0
cascode = 11.0

[capacitance_ff]
"gb-sa" = 500.0
"gb-vba" = 0.25
"gb-vss" = 30.0
"gb-x" = 12.0
"out-vdd" = 16.0
"out-vss" = 2.5
"rfin-sa" = 75.0
"rfin-vbm" = 0.5
"rfin-vdd" = 20.0
"sa-vss" = 120.0
"sa-x" = 22.0
"sb-vss" = 3.5
"sb-x" = 37.5
"vbm-vss" = 0.875
"vdd-vss" = 240.0
