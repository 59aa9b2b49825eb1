# Output tank capacitor Cout, one MIM unit
family      cap
unit_width  49.53
unit_length 49.53
rows        1
columns     1
