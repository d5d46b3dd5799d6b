[prediction.hot_low]
supply_current_ma = "0.948"
