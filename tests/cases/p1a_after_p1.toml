bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2]
timing = {p1 = [1.0, 47.0], p1a = [1.0, 48.0]}

[expect]
fails = "p1a falls before p1"
