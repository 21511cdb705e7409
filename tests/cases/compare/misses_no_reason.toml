[[miss]]
point = "above"
