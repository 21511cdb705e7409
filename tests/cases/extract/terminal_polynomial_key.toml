# A terminal polynomial case with a key that is not a coefficient.
vgs_v = 0.9
vds_v = 0.78
vbs_v = -0.01
g000 = 2.1e-4
g100 = 1.65e-3
g010 = 1.0e-4
g001 = 2.6e-4
g200 = 2.6e-3
g110 = 5.0e-4
g101 = 8.0e-4
g020 = -8.0e-6
g011 = 5.0e-5
g002 = 1.6e-4
g300 = -6.3e-3
g210 = -1.0e-4
g201 = -2.8e-3
g120 = -8.0e-5
h111 = -1.5e-4
g102 = -7.0e-5
g030 = 8.0e-6
g021 = -1.7e-5
g012 = 7.7e-5
g003 = 6.5e-5
g311 = 200.0
