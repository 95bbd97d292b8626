bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.03, -0.03, 0.0, 0.24, -0.24, 0.07]
dac_sign = -1

[expect]
residue_error_pct_fs = [15.0, 100.0]
