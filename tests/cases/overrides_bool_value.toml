[[override]]
name = "mixer.cif_ff"
value = true
run = "convert at ss: if_droop -2.6 dB"
