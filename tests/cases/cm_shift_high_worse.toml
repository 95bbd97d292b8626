bench = "cmsweep"
vin = [0.0, 0.0, 0.1, -0.1, 0.1, -0.1, 0.1, -0.1]
input_cm = [0.0, 0.0, -0.1, -0.1, 0.0, 0.0, 0.1, 0.1]
output_cm = [0.0, 0.0, -0.002, -0.002, 0.001, 0.001, 0.008, 0.008]

[expect]
output_cm_shift_mv = [6.99, 7.01]
