# High resistors with typical capacitors, a pairing that the kit has no rescap file for.
[[corner]]
name = "tt_rhigh"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
