bench = "power"
vin = [0.0, 0.0, 0.1, -0.1, 0.1, -0.1]
idd = 100e-6

[expect]
power_mw = [0.1316, 0.1324]
residue_error_pct_fs = [0.0, 0.01]
