# Test input: a list of misses that the reader must refuse.
[[miss]]
model = "volterra"
point = "above"
product = "925 MHz"
state = "misses"
worst = 4.5
reason = "a product that the comparison does not read"
