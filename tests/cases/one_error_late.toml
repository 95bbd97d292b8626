bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.05, 0.0]
errors = [0.0, 0.0, 0.0005, 0.0, 0.0, 0.001, 0.0, 0.0]

[expect]
residue_error_pct_fs = [0.199, 0.201]
