# A corner with a key that the reader does not know.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
supply = 1.8
