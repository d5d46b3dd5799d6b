[[override]]
name = "cif_ff"
value = 5600.0
run = "convert at ss: if_droop -2.6 dB"
