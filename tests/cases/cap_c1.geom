# Tank capacitor C1 of Z1, one MIM unit
family      cap
unit_width  32.58
unit_length 32.58
rows        1
columns     1
