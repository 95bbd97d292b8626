bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.03, -0.03, 0.0, 0.24, -0.24, 0.07]

[expect]
residue_error_pct_fs = [0.0, 0.01]
conversions = [9, 9]
lead_p1a_ns = [0.99, 1.01]
gap_p1_p2_ns = [1.99, 2.01]
lead_p2a_ns = [0.99, 1.01]
lead_p2e_ns = [0.99, 1.01]
strobe_delay_ns = [0.49, 0.51]
longest_gap_p1_p2_ns = [1.99, 2.01]
