# Broken limits file for tests/budgets.test: the corner ff_hot has no temp
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
res = "bcs"
cap = "bcs"

[[spec]]
name = "oxide"
max = 1.65
