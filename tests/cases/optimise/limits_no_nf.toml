# a specification without its nf row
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
