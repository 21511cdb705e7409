[[miss]
point = "above"
