# Test inputs of the Volterra predictor with node X and the cascode: round figures near the
# design's at tt, not the kit's coefficients. Terms are G_mnl of v_gs^m v_ds^n v_bs^l, keyed "mnl";
# capacitance rows are gate, drain and source, bulk the reference.

[circuit]
rs = 50.0
cblock = 100e-12
lg = 9.3e-9
rlg = 1.75
rga = 20e3
cex = 2.8e-12
la = 3.9e-9
rla = 0.735
cc = 2.0e-12
rgb = 40e3
lb = 1.5e-9
rlb = 0.283
sb_open = false
ld = 20e-9
rld = 3.77
cout = 1.5e-12
rload = 50.0

[main]
g1 = 0.033
g2 = 0.053
g3 = -0.126
cgs = 0.082e-12
cgd = 0.025e-12
gds = 0.0019
gmb = 0.0052
capacitance = [[0.126e-12, -0.025e-12, -0.082e-12], [-0.050e-12, 0.039e-12, 0.032e-12], [-0.057e-12, 0.0, 0.087e-12]]

[main.terms]
110 = 0.0099
101 = 0.016
020 = -0.00016
011 = 0.001
002 = 0.0033
210 = -0.002
201 = -0.056
120 = -0.0015
111 = -0.0031
102 = -0.0014
030 = 0.00015
021 = -0.00033
012 = 0.00015
003 = 0.0013

[aux]
g1 = 0.0247
g2 = 0.182
g3 = 0.688
cgs = 0.38e-12
cgd = 0.147e-12
gds = 0.00125
gmb = 0.0044
capacitance = [[0.672e-12, -0.147e-12, -0.380e-12], [-0.251e-12, 0.236e-12, 0.124e-12], [-0.299e-12, 0.0, 0.471e-12]]

[aux.terms]
110 = 0.020
101 = 0.064
011 = 0.003
002 = 0.008
210 = 0.122
201 = 0.354
111 = 0.034
102 = 0.095
012 = 0.0041
003 = 0.011

[cascode]
g1 = 0.038
g2 = 0.041
g3 = -0.125
cgs = 0.082e-12
cgd = 0.024e-12
gds = 0.0026
gmb = 0.0032
capacitance = [[0.125e-12, -0.024e-12, -0.082e-12], [-0.051e-12, 0.035e-12, 0.030e-12], [-0.058e-12, 0.0, 0.076e-12]]

[cascode.terms]
110 = 0.011
101 = 0.006
011 = 0.00034
002 = 0.0014
210 = -0.0105
201 = -0.032
120 = -0.00093
111 = -0.0037
003 = 0.00042
