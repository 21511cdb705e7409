# default input with a 100 ohm source
kit = "sky130"
band_centre_mhz = 900.0
source_ohm = 100.0
load_ohm = 50.0
supply_v = 1.8
current_budget_ma = 6.0
inductor_q = 30.0
max_inductance_nh = 40.0
max_capacitance_pf = 10.0
