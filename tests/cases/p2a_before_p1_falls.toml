bench = "steps"
vin = [0.0, 0.0, 0.2, -0.2]
timing = {p2a = [47.5, 99.5]}

[expect]
fails = "p2a rises after p1 falls"
