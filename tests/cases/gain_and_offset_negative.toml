bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.03, -0.03, 0.0, 0.24, -0.24, 0.07]
# -2 % gain error and -3 mV offset on 2 vin - D vref, typed in by hand
errors = [-0.003, -0.003, -0.006, 0.0, -0.002, -0.004, -0.0042, -0.0018, -0.003, -0.0076, 0.0016, -0.0008]

[expect]
offset_mv = [-3.01, -2.99]
gain_error_pct = [-2.01, -1.99]
offset_free_error_pct_fs = [0.915, 0.925]
