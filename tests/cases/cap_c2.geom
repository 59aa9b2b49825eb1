# Tank capacitor C2 of Z2, one MIM unit
family      cap
unit_width  21.67
unit_length 21.67
rows        1
columns     1
