[[spec]]
name = "supply_current"
figure = "convert.idd_ma"
max = "1.0"
