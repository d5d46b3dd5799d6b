# A design file with the sizer's prediction at two crossings

[prediction.hot_low]
supply_current_ma = 0.948
noise_figure_db = 2.7

[prediction.stack_high]
s11_915_db = -16.0
s11_band_db = -12.5
gate_side = "not a figure of a row"
