# Broken limits file for tests/budgets.test: the second corner's temp has no equals sign
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp 85
res = "wcs"
cap = "wcs"

[[spec]]
name = "oxide"
max = 1.65
