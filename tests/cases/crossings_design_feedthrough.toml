# A design file with the sizer's worst of 40 feedthrough at ff and its nominal feedthrough beside it

[prediction.ff]
lo_feedthrough_dbc = -48.4
noise_figure_db = 1.75

[detail.ff]
feedthrough_nominal_dbc = -78.7
feedthrough_median_dbc = -58.7

[prediction.tt]
lo_feedthrough_dbc = -49.7
