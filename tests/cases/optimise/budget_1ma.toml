# 900 MHz IM3-cancelled cascode LNA, default input with a 1 mA budget, which no point of the search fits
kit = "sky130"
band_centre_mhz = 900.0
source_ohm = 50.0
load_ohm = 50.0
supply_v = 1.8
current_budget_ma = 1.0
inductor_q = 30.0
max_inductance_nh = 40.0
max_capacitance_pf = 10.0
