# 1 % gain error and 5 mV offset, 1.01 (2 vin - D vref) + 0.005 worked by hand
stage = {input_gain = 2.02, reference_gain = 1.01, offset_mv = 5.0}
vin = [0.2, -0.2, 0.1, -0.1, 0.03, -0.03, 0.0, 0.24, -0.24, 0.07]
decision = [1, -1, 1, -1, 0, 0, 0, 1, -1, 1]
residue = [0.1565, -0.1465, -0.0455, 0.0555, 0.0656, -0.0556, 0.005, 0.2373, -0.2273, -0.1061]
