kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 20
