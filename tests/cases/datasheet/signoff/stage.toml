include = "signoff/stage.limits.toml"

[[spec]]
name = "residue_range"
figure = "range.residue_peak_mv"
max = 250
unit = "mV"
stretch = true
