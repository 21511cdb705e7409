# Test input: a list of misses that the reader must refuse (an unclosed string).
[[miss]]
corner = "tt"
sweep = "vba"
reason = "garbled
