bench = "cmsweep"
vin = [0.0, 0.0, 0.1, -0.1, 0.1, -0.1, 0.1, -0.1]
# vcm 20 mV above vdd/2, output common mode 5 mV above vdd/2
input_cm = [0.02, 0.02, -0.08, -0.08, 0.02, 0.02, 0.12, 0.12]
output_cm = [0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005]

[expect]
output_cm_from_vcm_mv = [14.99, 15.01]
output_cm_offset_mv = [4.99, 5.01]
output_cm_shift_mv = [0.0, 0.01]
