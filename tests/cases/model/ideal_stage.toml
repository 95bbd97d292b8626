# gain of two exactly, thresholds at +-62.5 mV; residues of 2 vin - D vref worked by hand
stage = {}
vin = [0.2, -0.2, 0.1, -0.1, 0.03, -0.03, 0.0, 0.24, -0.24, 0.07, 0.0626, -0.0626]
decision = [1, -1, 1, -1, 0, 0, 0, 1, -1, 1, 1, -1]
residue = [0.15, -0.15, -0.05, 0.05, 0.06, -0.06, 0.0, 0.23, -0.23, -0.11, -0.1248, 0.1248]
