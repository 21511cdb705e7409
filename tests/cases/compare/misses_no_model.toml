# Test input: a list of misses that the reader must refuse.
[[miss]]
point = "above"
product = "915 MHz"
reason = "no model named"
