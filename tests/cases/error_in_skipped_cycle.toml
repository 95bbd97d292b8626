bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2, 0.1, -0.1]
errors = [0.01, 0.0, 0.0, 0.0, 0.0, 0.0]

[expect]
residue_error_pct_fs = [0.0, 0.01]
