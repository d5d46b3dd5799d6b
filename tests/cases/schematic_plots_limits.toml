[[spec]]
name = "s11_band"
figure = "match.s11_band_db"
max = -10
unit = "dB"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 3.5
unit = "dB"

[[spec]]
name = "noise_figure_stretch"
figure = "noise.nf_db"
max = 2.0
unit = "dB"
stretch = true

[[spec]]
name = "lo_feedthrough"
figure = "convert.lo_if_dbc"
max = -40
unit = "dBc"
samples = 3
