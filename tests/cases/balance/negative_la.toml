# Round figures for testing the harmonic-balance solver, not the kit's coefficients.
# The aux-present point with a negative L_A, which must be refused.
# Series resistances are omega L / 30 at 900 MHz.

[circuit]
rs = 50.0
cblock = 100e-12
lg = 9.3e-9
rlg = 1.753
rga = 19e3
cex = 2.8e-12
la = -3.9e-9
rla = 0.7351
cc = 0.97e-12
rgb = 38e3
lb = 1.5e-9
rlb = 0.2827
sb_open = false

[main]
g1 = 0.060
g2 = 0.12
g3 = -0.30
cgs = 0.13e-12
cgd = 0.03e-12

[aux]
g1 = 0.040
g2 = 0.60
g3 = 3.0
cgs = 0.30e-12
cgd = 0.18e-12
