bench = "steps"
vin = [0.0, 0.0, 0.01, -0.01, 0.02, -0.02, 0.0]

[expect]
fails = "too few or too close"
