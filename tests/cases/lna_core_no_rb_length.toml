# A copy of design/frontend.toml with one value changed, for the lna_core layout tests.
placeholder = false
feasible = true
command = "mouse-tuner size"

[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 8
finger_width_um = 4.85
length_um = 0.35

[lna]
m1_fingers = 40
m1_finger_width_um = 5.0
m1_length_um = 0.35
m1_current_ma = 0.46
m2_fingers = 40
m2_finger_width_um = 5.0
m2_length_um = 0.35
mirror_fingers = 2
vcas_v = 0.9
rl_ohm = 350.0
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
tail_current_ma = 0.15
tail_vds_v = 0.17
tail_fingers = 35
tail_finger_width_um = 5.0
tail_length_um = 0.5
rdeg_ohm = 600.0
rdeg_width_um = 5.73
rd_ohm = 1600.0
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

[bias]
core_ua = 4.9997
replica_ua = 3.0
m1_source_fingers = 10
m1_source_finger_width_um = 5.135
tail_source_fingers = 2
tail_source_finger_width_um = 4.69
replica_source_fingers = 2
replica_source_finger_width_um = 3.0
tail_master_width_um = 4.79
pair_replica_width_um = 4.8
pair_replica_ohm = 73768.6
quad_replica_width_um = 3.105
quad_replica_ohm = 124531.3
cascode_replica_width_um = 1.305
cascode_replica_ohm = 92238.9
bias_resistor_width_um = 0.35
decoupling_ff = 2000.0

[drawn]
rl_length_um = 4.895
esd_in_um = 6.215
esd_deg_um = 5.82
rdeg_length_um = 9.31
rd_length_um = 5.74
rgate_length_um = 49.285
rlo_length_um = 49.285
pair_replica_length_um = 73.175
quad_replica_length_um = 124.195
cascode_replica_length_um = 91.74
cc_side_um = 31.475
twin_side_um = 7.265
cif_side_um = 54.395
clo_side_um = 22.21
decoupling_side_um = 31.475
cex_side_um = 0.0

[prediction.tt]
s11_915_db = -32.695
s11_band_db = -21.896
conversion_gain_db = 15.951
if_droop_db = -1.772
supply_current_ma = 0.657
lo_feedthrough_dbc = -49.687
noise_figure_db = 2.373
iip3_dbm = -14.506
lo_margin_db = 0.22
startup_us = 10.599

[prediction.ss]
s11_915_db = -21.067
s11_band_db = -17.197
conversion_gain_db = 15.177
if_droop_db = -2.566
supply_current_ma = 0.63
lo_feedthrough_dbc = -49.998
noise_figure_db = 3.001
iip3_dbm = -13.557
lo_margin_db = 0.28
startup_us = 10.681

[prediction.ff]
s11_915_db = -25.419
s11_band_db = -20.106
conversion_gain_db = 16.424
if_droop_db = -1.136
supply_current_ma = 0.689
lo_feedthrough_dbc = -48.365
noise_figure_db = 1.746
iip3_dbm = -15.629
lo_margin_db = 0.166
startup_us = 10.514

[prediction.hot_low]
supply_current_ma = 0.878
s11_915_db = -27.489
s11_band_db = -19.107
noise_figure_db = 2.786

[prediction.stack_high]
s11_915_db = -13.148
s11_band_db = -10.943
noise_figure_db = 3.111

[prediction.stack_low]
s11_915_db = -15.267
s11_band_db = -12.793
noise_figure_db = 1.763

[prediction.package_short]
s11_915_db = -20.656
s11_band_db = -15.746
noise_figure_db = 2.373

[prediction.package_long]
s11_915_db = -19.017
s11_band_db = -15.002
noise_figure_db = 2.418

[prediction.lg_high]
s11_915_db = -24.422
s11_band_db = -17.773
noise_figure_db = 2.386

[prediction.lg_low]
s11_915_db = -25.921
s11_band_db = -18.542
noise_figure_db = 2.371

[prediction.ls_high]
s11_915_db = -35.39
s11_band_db = -22.287
noise_figure_db = 2.38

[prediction.ls_low]
s11_915_db = -30.622
s11_band_db = -21.488
noise_figure_db = 2.367

[detail.tt]
lna_gain_db = 21.3262
lna_iip3_dbm = -3.5893
pair_iip3_dbm = -14.1395
cascade_nf_db = 6.4175
rg_ohm = 3.3345
nf_without_rg_db = 2.2592
gate_amplitude_v = 0.2173
low_gate_amplitude_v = 0.153
feedthrough_nominal_dbc = -68.8575
feedthrough_median_dbc = -58.5492
if_pole_mhz = 14.2383
gm_rdeg = 0.9517
gate_2lo_p_re_ohm = 140.3118
gate_2lo_p_im_ohm = -171.6748
gate_2lo_n_re_ohm = 135.5298
gate_2lo_n_im_ohm = -172.9999

[detail.ss]
lna_gain_db = 21.2413
lna_iip3_dbm = -2.9788
pair_iip3_dbm = -13.1588
cascade_nf_db = 7.393
rg_ohm = 3.3345
nf_without_rg_db = 2.8801
gate_amplitude_v = 0.2206
low_gate_amplitude_v = 0.1554
feedthrough_nominal_dbc = -63.1258
feedthrough_median_dbc = -57.135
if_pole_mhz = 11.1365
gm_rdeg = 0.9402
gate_2lo_p_re_ohm = 136.9683
gate_2lo_p_im_ohm = -188.5518
gate_2lo_n_re_ohm = 126.9751
gate_2lo_n_im_ohm = -188.4306

[detail.ff]
lna_gain_db = 21.1305
lna_iip3_dbm = -6.8957
pair_iip3_dbm = -15.0049
cascade_nf_db = 5.2328
rg_ohm = 3.3345
nf_without_rg_db = 1.6457
gate_amplitude_v = 0.2133
low_gate_amplitude_v = 0.15
feedthrough_nominal_dbc = -78.7073
feedthrough_median_dbc = -58.7395
if_pole_mhz = 18.7434
gm_rdeg = 0.9647
gate_2lo_p_re_ohm = 138.4996
gate_2lo_p_im_ohm = -150.9519
gate_2lo_n_re_ohm = 137.7288
gate_2lo_n_im_ohm = -152.1218

[budget]
noise_figure_at_ss = 0.299
conversion_gain_at_ss = -0.823
supply_at_85_C_low_R = 0.072
iip3_at_tt = 4.494
lo_feedthrough_at_tt = 7.687
lo_margin_at_tt = 0.48
if_droop_at_tt = 0.728
iip3_at_ss = 5.443
lo_feedthrough_at_ss = 7.998
lo_margin_at_ss = 0.42
if_droop_at_ss = -0.066
iip3_at_ff = 3.371
lo_feedthrough_at_ff = 6.365
lo_margin_at_ff = 0.534
if_droop_at_ff = 1.364

[fault.mirror_halved]
corner = "ss"
conversion_gain_db = 11.137
limit_min = 15.0
caught = true

[fault.quad_narrowed]
lo_feedthrough_tt_dbc = -37.394
lo_feedthrough_ss_dbc = -37.329
lo_feedthrough_ff_dbc = -37.121
corner = "ff"
commutation_dbc = -55.964
capacitive_dbc = -38.175
offset_mv = 64.6
limit_max = -40.0
caught = true

[fault.startup_removed]
startup_us = 60.0
limit_max = 20.0
caught = true

[[override]]
name = "lna.rl_ohm"
value = 350.0
run = "signoff run signoff/frontend.toml at commit 250fac2: iip3 -20.76 dBm at ff and -20.44 dBm at tt with RL 500 ohm; RL 350 ohm, same command at the next commit, meets it at every corner"

[[override]]
name = "lna.m1_current_ma"
value = 0.46
run = "mouse-tuner crossings at commit 891de8b: supply 1.040 mA at hot_ff, iip3 -20.03 dBm at ff_high; with these three overrides supply 0.951 mA at hot_ff, iip3 -19.57 dBm at ff_high, conversion gain 15.17 dB at cold_ss"

[[override]]
name = "mixer.tail_current_ma"
value = 0.15
run = "mouse-tuner crossings at commit 891de8b, as for lna.m1_current_ma"

[[override]]
name = "mixer.rd_ohm"
value = 1600.0
run = "mouse-tuner crossings at commit 891de8b, as for lna.m1_current_ma: RD 1600 ohm keeps the conversion gain above 15 dB at cold_ss with the lower tail"
