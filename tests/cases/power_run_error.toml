bench = "power"
vin = [0.0, 0.0, 0.1, -0.1, 0.1, -0.1]
errors = [0.0, 0.0, 0.0, 0.0, -0.001, 0.0]

[expect]
residue_error_pct_fs = [0.19, 0.21]
