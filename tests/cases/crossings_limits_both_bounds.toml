[[spec]]
name = "supply_current"
figure = "convert.idd_ma"
min = 0.1
max = 1.0
