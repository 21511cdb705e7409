# Test input: a list of misses that the reader must refuse.
[[miss]]
model = "volterra"
point = "above"
product = "925 MHz"
reason = "a product that the comparison does not read"
