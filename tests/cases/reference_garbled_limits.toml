# SPECIFICATION
[[corner]]
name = "tt"
process = "tt"
vdd = "one point two
