# Test inputs of the Volterra predictor: round figures for testing, not the kit's coefficients.
# The aux path is removed (cc 0, aux g1 to g3 0, SB open), rga is made very large and the main cgd 0,
# so the circuit is the inductively degenerated common-source stage.

[circuit]
rs = 50.0
cblock = 100e-12
lg = 9.3e-9
rlg = 1.75301
rga = 1e15
cex = 2.8e-12
la = 3.9e-9
rla = 0.735133
cc = 0.0
rgb = 38e3
lb = 1.5e-9
rlb = 0.282743
sb_open = true

[main]
g1 = 0.06
g2 = 0.1
g3 = -0.2
cgs = 0.13e-12
cgd = 0.0

[aux]
g1 = 0.0
g2 = 0.0
g3 = 0.0
cgs = 0.3e-12
cgd = 0.2e-12

# main g1 to g3, each applied in turn
[[coefficients]]
g1 = 0.06
g2 = 0.1
g3 = -0.2

[[coefficients]]
g1 = 0.06
g2 = 0.1
g3 = 0.2

[[coefficients]]
g1 = 0.03
g2 = -0.3
g3 = 0.05

[[coefficients]]
g1 = 0.06
g2 = 0.0
g3 = -0.2

# f1 and f2 in Hz
[[tones]]
f1 = 895e6
f2 = 905e6

[[tones]]
f1 = 905e6
f2 = 895e6

[[tones]]
f1 = 800e6
f2 = 1000e6

[[tones]]
f1 = 2.40e9
f2 = 2.41e9
