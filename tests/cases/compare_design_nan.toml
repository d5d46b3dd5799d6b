placeholder = false

[quad]
device = "sky130_fd_pr__nfet_01v8_lvt"
fingers = 8
finger_width_um = 4.85
length_um = 0.35

[prediction.tt]
s11_915_db = -44.556
s11_band_db = -22.479
conversion_gain_db = 17.908
supply_current_ma = 0.709
noise_figure_db = 2.176
iip3_dbm = -16.384
lo_margin_db = 0.219

[prediction.hot_low]
supply_current_ma = 0.948

[detail.tt]
lna_gain_db = 23.7734
lna_iip3_dbm = -6.0888
pair_iip3_dbm = -15.9583
cascade_nf_db = nan
rg_ohm = 3.3345
nf_without_rg_db = 2.062
gate_amplitude_v = 0.2172
low_gate_amplitude_v = 0.1529
feedthrough_nominal_dbc = -71.1539
gate_2lo_p_re_ohm = 133.1121
gate_2lo_p_im_ohm = -214.3255
gate_2lo_n_re_ohm = 128.3611
gate_2lo_n_im_ohm = -214.5681
zin_915_schematic_re_ohm = 51.2
zin_915_schematic_im_ohm = -1.3
s11_band_schematic_db = -22.143

[prediction.ss]
s11_band_db = -17.804
conversion_gain_db = 16.981
iip3_dbm = -15.213

[detail.ss]
lna_iip3_dbm = -4.2013
pair_iip3_dbm = -14.8154
cascade_nf_db = 6.0221
zin_915_schematic_re_ohm = 44.7
zin_915_schematic_im_ohm = 6.1
s11_band_schematic_db = -17.655

[prediction.ff]
s11_band_db = -18.973
conversion_gain_db = 18.534
iip3_dbm = -17.402

[detail.ff]
lna_iip3_dbm = -7.4977
pair_iip3_dbm = -16.9012
cascade_nf_db = 3.9318
zin_915_schematic_re_ohm = 56.9
zin_915_schematic_im_ohm = -3.2
s11_band_schematic_db = -18.921
lna_gain_db = 23.7889
feedthrough_nominal_dbc = -80.8236
