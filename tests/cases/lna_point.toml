# LNA of the first estimate in the current budget, for the model's tests
[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 4
finger_width_um = 2.5
length_um = 0.35

[lna]
m1_fingers = 48
m1_finger_width_um = 5.0
m1_length_um = 0.35
m1_current_ma = 0.48
m2_fingers = 48
m2_finger_width_um = 5.0
m2_length_um = 0.35
mirror_fingers = 2
vcas_v = 0.9
rl_ohm = 400
rl_width_um = 5.73
rb_ohm = 30000
rb_width_um = 0.35
cmix_ff = 40
cwire_ff = 20
