# Test input: a list of misses that the reader must refuse.
[[miss]]
corner = "tt"
sweep = "vba"
worst = 0.04
