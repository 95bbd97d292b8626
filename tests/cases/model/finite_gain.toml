# 60 dB of open-loop gain at every output level and beta of 0.5, ideal (1 - 1/500)
stage = {output_level_v = [-0.2, 0.2], open_loop_gain_db = [60.0, 60.0], feedback_factor = 0.5}
vin = [0.1, 0.03, -0.24]
decision = [1, 0, -1]
residue = [-0.0499, 0.05988, -0.22954]
