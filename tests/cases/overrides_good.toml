[[override]]
name = "mixer.cif_ff"
value = 5600.0
run = "convert at ss: if_droop -2.6 dB"

[[override]]
name = "quad.fingers"
value = 6
run = "switching at ss: lo_margin 0.42 dB"
