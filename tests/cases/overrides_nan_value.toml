[[override]]
name = "mixer.cif_ff"
value = nan
run = "convert at ss: if_droop -2.6 dB"
