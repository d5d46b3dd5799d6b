[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 8
finger_width_um = 4.85
length_um = 0.35

[reference]
k = 4
unit_fingers = 5
finger_width_um = 5.005
n_length_um = 1.0
p_fingers = 2
p_finger_width_um = 5.0
p_length_um = 1.0
rref_ohm = 10323.867642
rref_width_um = 1.41
rref_length_um = 43.62
msu_width_um = 1.0
msu_length_um = 0.5
pullup_width_um = 0.42
pullup_length_um = 10.0
pulldown_width_um = 1.0
pulldown_length_um = 1.0
cap_side_um = 40.0
