# Test input: a list of misses that the reader must refuse.
[[miss]]
corner = "tt"
sweep = "vds"
worst = 0.04
reason = "a sweep that the run does not make"
