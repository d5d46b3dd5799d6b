# A design file whose nominal feedthrough is text

[detail.ss]
feedthrough_nominal_dbc = "-63.1"
