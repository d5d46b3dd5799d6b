[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 6
finger_width_um = 3.33
length_um = 0.5
