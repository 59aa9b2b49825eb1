# Pump coupling capacitor Cdc1, one MIM unit
family      cap
unit_width  28.66
unit_length 28.66
rows        1
columns     1
