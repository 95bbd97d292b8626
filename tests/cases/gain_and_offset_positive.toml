bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.03, -0.03, 0.0, 0.24, -0.24, 0.07]
# 1 % gain error and 5 mV offset on 2 vin - D vref, typed in by hand
errors = [0.005, 0.005, 0.0065, 0.0035, 0.0045, 0.0055, 0.0056, 0.0044, 0.005, 0.0073, 0.0027, 0.0039]

[expect]
offset_mv = [4.99, 5.01]
gain_error_pct = [0.99, 1.01]
offset_free_error_pct_fs = [0.455, 0.465]
residue_error_pct_fs = [1.455, 1.465]
