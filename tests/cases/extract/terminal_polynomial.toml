# Behavioural drain current of known Taylor coefficients in three voltages, a test input and not device data.
# i = sum g_mnl x^m y^n z^l with x = V_GS - vgs_v, y = V_DS - vds_v and z = V_BS - vbs_v. Every term up to
# third order is given, with magnitudes of the order of a 5 um finger at 0.21 mA, and g311 is a fifth-order
# term that the fit of order 6 must carry without folding it into the lower terms.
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
g111 = -1.5e-4
g102 = -7.0e-5
g030 = 8.0e-6
g021 = -1.7e-5
g012 = 7.7e-5
g003 = 6.5e-5
g311 = 200.0
