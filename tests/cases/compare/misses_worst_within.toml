# Test input: a list of misses that the reader must refuse.
[[miss]]
model = "volterra"
point = "above"
product = "915 MHz"
state = "misses"
worst = 3.0
reason = "a miss recorded within 3 dB"
