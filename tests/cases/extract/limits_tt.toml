# The typical corner alone, for a short run of the command line.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
