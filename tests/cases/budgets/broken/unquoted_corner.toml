# Broken limits file for tests/budgets.test: the process is not a quoted string
[[corner]]
name = "tt"
process = tt
vdd = 1.2
temp = 27
