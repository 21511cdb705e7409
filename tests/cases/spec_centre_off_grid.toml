# bad input: see tests/test_spec.py
kit = "sky130"
band_centre_mhz = 868.25
source_ohm = 50.0
load_ohm = 50.0
supply_v = 1.8
current_budget_ma = 6.0
inductor_q = 30.0
max_inductance_nh = 40.0
max_capacitance_pf = 10.0
