# Round figures for testing the harmonic-balance solver, not the kit's coefficients.
# The main path reduced to the degenerated common-source stage: no C_C, no aux current,
# SB open, a gate bias resistor that is practically open and no cgd.

[circuit]
rs = 50.0
cblock = 100e-12
lg = 9.3e-9
rlg = 1.753
rga = 1e15
cex = 2.8e-12
la = 3.9e-9
rla = 0.7351
cc = 0.0
rgb = 38e3
lb = 1.5e-9
rlb = 0.2827
sb_open = true

[main]
g1 = 0.060
g2 = 0.12
g3 = -0.30
cgs = 0.13e-12
cgd = 0.0

[aux]
g1 = 0.0
g2 = 0.0
g3 = 0.0
cgs = 0.30e-12
cgd = 0.0
