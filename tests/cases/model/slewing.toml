# tau 5 ns, 10 V/us and 30 ns of amplify: a 0.23 V step slews 18 ns and keeps 0.05 exp(-12/5)
stage = {settling_tau_ns = 5.0, slew_rate_v_per_us = 10.0, amplify_time_ns = 30.0}
vin = [0.24, -0.24, 0.0]
decision = [1, -1, 0]
residue = [0.2254641, -0.2254641, 0.0]
