# A polynomial case with a key that is not a coefficient.
centre_v = 0.9
vds_v = 0.78
a1 = 1.65e-3
b2 = 2.6e-3
a3 = -6.3e-3
