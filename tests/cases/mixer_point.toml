# The first sized point, for the mixer model's tests

[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 8
finger_width_um = 4.85
length_um = 0.35

[lna]
m1_fingers = 40
m1_finger_width_um = 5.0
m1_length_um = 0.35
m1_current_ma = 0.5
m2_fingers = 40
m2_finger_width_um = 5.0
m2_length_um = 0.35
mirror_fingers = 2
vcas_v = 0.9
rl_ohm = 500.0
rl_width_um = 5.73
rb_ohm = 20000.0
rb_width_um = 0.35
cmix_ff = 174.0
cwire_ff = 20.0

[match]
lg_nh = 43.0
ls_nh = 4.7
cb_pf = 10.0
cex_pf = 0.0

[mixer]
pair_fingers = 12
pair_finger_width_um = 10.0
pair_length_um = 0.5
pair_vds_v = 0.16
tail_current_ma = 0.16
tail_vds_v = 0.17
tail_fingers = 35
tail_finger_width_um = 5.0
tail_length_um = 0.5
rdeg_ohm = 600.0
rdeg_width_um = 5.73
rd_ohm = 1480.0
rd_width_um = 1.41
cif_ff = 5950.0
cc_ff = 2000.0
rgate_ohm = 50000.0
rgate_width_um = 0.35
twin_ff = 110.0
clo_ff = 1000.0
rlo_ohm = 50000.0
rlo_width_um = 0.35
cwire_x_ff = 10.0
cwire_lo_ff = 10.0

[reference]
k = 4
unit_fingers = 5
finger_width_um = 5.0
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
