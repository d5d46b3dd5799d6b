[[override]]
name = "mixer.nothing"
value = 1.0
run = "convert at ss: if_droop -2.6 dB"
