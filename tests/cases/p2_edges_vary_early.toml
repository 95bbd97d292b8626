bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2, 0.1, -0.1, 0.05, 0.0, 0.0]
cycle_timing = [
    {cycle = 3, phase = "p2", rise = 50.7, fall = 99.0},
    {cycle = 6, phase = "p2", rise = 49.4, fall = 99.0},
]

[expect]
gap_p1_p2_ns = [1.39, 1.41]
longest_gap_p1_p2_ns = [2.69, 2.71]
lead_p2a_ns = [0.39, 0.41]
longest_lead_p2a_ns = [1.69, 1.71]
