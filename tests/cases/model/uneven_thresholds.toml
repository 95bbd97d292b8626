# comparators at +70 mV and -50 mV, gain of two
stage = {threshold_up_mv = 70.0, threshold_down_mv = -50.0}
vin = [0.065, 0.075, -0.045, -0.055]
decision = [0, 1, 0, -1]
residue = [0.13, -0.1, -0.09, 0.14]
