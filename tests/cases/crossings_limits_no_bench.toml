[[spec]]
name = "supply_current"
figure = "idd_ma"
max = 1.0
