bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2]
timing = {p2e = [50.0, 99.2]}

[expect]
fails = "p2e falls before p2"
