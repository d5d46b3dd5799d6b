[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 4
finger_width_um = 0.42
length_um = 0.35
