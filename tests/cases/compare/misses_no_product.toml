# Test input: a list of misses that the reader must refuse.
[[miss]]
model = "volterra"
point = "above"
state = "misses"
worst = 4.5
reason = "no product named"
