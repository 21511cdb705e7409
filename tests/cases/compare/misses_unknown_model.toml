# Test input: a list of misses that the reader must refuse.
[[miss]]
model = "spice"
point = "above"
product = "915 MHz"
state = "misses"
worst = 4.5
reason = "a model that the comparison does not run"
