[[miss]]
point = "above"
reason = "node X"

[extra]
value = 1
