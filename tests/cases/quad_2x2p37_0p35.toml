[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 2
finger_width_um = 2.37
length_um = 0.35
