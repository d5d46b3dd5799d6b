[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 8
finger_width_um = 1.0
length_um = 0.35
