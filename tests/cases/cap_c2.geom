# Tank capacitor C2 of Z2, one MIM unit
family      cap
unit_width  23.06
unit_length 23.06
rows        1
columns     1
