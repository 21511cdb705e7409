# Test input: a list of misses that the reader must refuse.
[[miss]]
point = "above"
product = "915 MHz"
state = "misses"
worst = 4.5
reason = "no model named"
