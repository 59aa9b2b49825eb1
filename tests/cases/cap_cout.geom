# Output tank capacitor Cout, one MIM unit
family      cap
unit_width  49.655
unit_length 49.655
rows        1
columns     1
