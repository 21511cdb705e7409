# a second input: band centre 868 MHz, budget 5.5 mA
kit = "sky130"
band_centre_mhz = 868.0
source_ohm = 50.0
load_ohm = 50.0
supply_v = 1.8
current_budget_ma = 5.5
inductor_q = 30.0
max_inductance_nh = 40.0
max_capacitance_pf = 10.0
