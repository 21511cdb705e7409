# The first point, as the design file held it before the optimiser wrote it; the hand values of the
# netlist, predictor and linear-model tests are worked out on it.
spec = "specs/lna900.toml"

# on-tile transistors, nfet_01v8
[main]
fingers = 20
finger_width_um = 5.0
length_um = 0.15

[cascode]
fingers = 20
finger_width_um = 5.0
length_um = 0.15

[aux]
fingers = 60
finger_width_um = 10.0
length_um = 0.15

# on-tile passives, cap_mim_m3_1 units and res_xhigh_po
[c_ex]
units = 4
width_um = 18.6
length_um = 18.6

[c_c]
units = 2
width_um = 22.0
length_um = 22.0

# supply decoupling, VDD (the cascode gate) to VSS
[c_dec]
units = 4
width_um = 23.0
length_um = 27.0

[r_ga]
width_um = 0.69
length_um = 6.4

[r_gb]
width_um = 0.69
length_um = 12.8

# off-tile parts, in the benches only
[board]
l_g_nh = 9.3
l_a_nh = 3.9
l_b_nh = 1.5
l_d_nh = 20.0
c_out_pf = 1.5
c_block_pf = 100.0

# Bias, set by ideal currents into unit-finger replicas until lna_bias exists.
# The currents were cut from 4.5 and 1.5 mA so that the replicas and the bias
# allowance fit the budget. The replicas copy the wiring from the SA and SB pins
# to the device sources, read off the extracted lna (doc/first-point.md).
[bias]
main_ma = 4.2
aux_ma = 1.4
main_wiring_ohm = 2.50
aux_wiring_ohm = 0.88
