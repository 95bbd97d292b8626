[[spec]]
name = "residue_error"
figure = "steps.residue_error_pct_fs"
max = 0.1
unit = "% FS"

[[spec]]
name = "dc_gain"
figure = "open_loop.dc_gain_db"
min = 76
unit = "dB"
