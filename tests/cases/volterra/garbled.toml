# Garbled values of the Volterra predictor's tests, each set alone into aux_present.toml.
# A field is named as in lumped.Circuit, or as main.NAME or aux.NAME for a device.

[[garbled]]
field = "rs"
value = 0.0
words = "rs is zero"

[[garbled]]
field = "rs"
value = -50.0
words = "rs = -50 is negative"

[[garbled]]
field = "cex"
value = -1e-18
words = "cex = -1e-18 is negative"

[[garbled]]
field = "lb"
value = -1.5e-9
words = "lb = -1.5e-09 is negative"

[[garbled]]
field = "rga"
value = 0.0
words = "rga is zero"

[[garbled]]
field = "main.cgs"
value = -0.13e-12
words = "main cgs = -1.3e-13 is negative"

[[garbled]]
field = "main.g3"
value = nan
words = "main g3 is nan"

[[garbled]]
field = "aux.g2"
value = inf
words = "aux g2 is inf"

[[garbled]]
field = "aux.cgd"
value = -inf
words = "aux cgd is -inf"

[[garbled]]
field = "main.g1"
value = -0.06
words = "main g1 = -0.06 is negative"

[[garbled]]
field = "la"
value = "3.9n"
words = "la = '3.9n' is not a number"

[[garbled]]
field = "aux.g3"
value = true
words = "aux g3 = True is not a number"

# refused by lumped.Circuit itself
[[garbled]]
field = "rs"
value = nan
words = "circuit rs is nan"

[[garbled]]
field = "cc"
value = inf
words = "circuit cc is inf"

# a value just inside each limit, which must be accepted
[[accepted]]
field = "rs"
value = 1e-3

[[accepted]]
field = "cex"
value = 0.0

[[accepted]]
field = "main.cgd"
value = 0.0

[[accepted]]
field = "rla"
value = 0.0
