# A plausible point for the LNA bench tests, not a design.
mb_fingers = 2
iref_ua = 20
vcas_v = 1.0
cmix_ff = 40
cwire_ff = 20
rg_ohm = 0
lg_nh = 27
ls_nh = 8.2
q = 40
cb_pf = 22
esd_in_um = 8
esd_deg_um = 8

[m1]
fingers = 48
finger_width_um = 5
length_um = 0.35

[m2]
fingers = 24
finger_width_um = 5
length_um = 0.35

[rl]
w_um = 1.41
l_um = 2.0

[rb]
w_um = 0.35
l_um = 30

[cex]
w_um = 10
l_um = 10

[decoupling]
w_um = 31.475
l_um = 31.475

[package]
bond_nh = 1.2
bond_ohm = 0.2
lead_pf = 0.1
pad_pf = 0.05
downbond_nh = 0.3
downbond_ohm = 0.05
