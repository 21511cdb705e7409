# A process that the kit's sign-off corners do not have.
[[corner]]
name = "xx"
process = "sf_hot"
vdd = 1.8
temp = 27
