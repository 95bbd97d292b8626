bench = "cmsweep"
vin = [0.0, 0.0, 0.1, -0.1, 0.1, -0.1, 0.1, -0.1]
# vcm 30 mV below vdd/2, output common mode 10 mV above vdd/2
input_cm = [-0.03, -0.03, -0.13, -0.13, -0.03, -0.03, 0.07, 0.07]
output_cm = [0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01]

[expect]
output_cm_from_vcm_mv = [39.99, 40.01]
output_cm_offset_mv = [9.99, 10.01]
