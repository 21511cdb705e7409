# Test input: a list of misses that the reader must refuse.
[[miss]]
model = "volterra"
point = "above"
product = "915 MHz"
state = "undecided"
worst = 4.5
reason = "a state that the check does not know"
