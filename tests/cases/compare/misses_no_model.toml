# Test input: a list of misses that the reader must refuse.
[[miss]]
point = "above"
reason = "no model named"
