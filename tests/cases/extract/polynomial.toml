# Behavioural drain current of known Taylor coefficients, a test input and not device data.
# i = a0 + a1 v + a2 v^2 + a3 v^3 + a5 v^5 with v = V_GS - centre_v; the magnitudes are of the
# order of a 5 um finger at 0.21 mA, and a5 is large enough that a wide, low-order fit misses g3.
centre_v = 0.9
vds_v = 0.78
a0 = 2.1e-4
a1 = 1.65e-3
a2 = 2.6e-3
a3 = -6.3e-3
a4 = 0.0
a5 = 0.05
