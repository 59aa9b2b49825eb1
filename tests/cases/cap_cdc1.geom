# Pump coupling capacitor Cdc1, one MIM unit
family      cap
unit_width  29.235
unit_length 29.235
rows        1
columns     1
