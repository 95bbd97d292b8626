bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2]
dp_level = 0.5

[expect]
fails = "undecided"
