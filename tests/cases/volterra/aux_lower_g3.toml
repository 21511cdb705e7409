# Test inputs of the Volterra predictor: round figures for testing, not the kit's coefficients.
# As aux_present.toml, with half the aux g3.
# The element values follow benches/design.spice and design/lna900/design.toml.

[circuit]
rs = 50.0
cblock = 100e-12
lg = 9.3e-9
rlg = 1.75301
rga = 19e3
cex = 2.8e-12
la = 3.9e-9
rla = 0.735133
cc = 0.97e-12
rgb = 38e3
lb = 1.5e-9
rlb = 0.282743
sb_open = false

[main]
g1 = 0.06
g2 = 0.1
g3 = -0.2
cgs = 0.13e-12
cgd = 0.03e-12

[aux]
g1 = 0.025
g2 = 0.2
g3 = 0.35
cgs = 0.3e-12
cgd = 0.2e-12
