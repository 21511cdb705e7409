# Test input of the weak-nonlinearity model: round figures of the order of M_A, not the kit's coefficients.
# One polynomial transconductor, drain current in v_gs^m v_ds^n v_bs^l as Gmnl, with every term to third order.

[device]
G100 = 0.033
G010 = 2e-3
G001 = 6e-3
G200 = 0.05
G020 = 1e-3
G002 = 2e-3
G110 = 4e-3
G101 = 8e-3
G011 = 5e-4
G300 = -0.12
G030 = -5e-4
G003 = -1e-3
G210 = -0.01
G120 = 2e-3
G201 = 0.01
G102 = 2e-3
G021 = 1e-4
G012 = 1e-4
G111 = 1e-3

# ohm and farad; cblock and rga leave the Volterra model's input a plain 50 ohm source
[board]
rs = 50.0
load = 200.0
degeneration = 20.0
cblock = 1.0
rga = 1e12
