# Output coupling capacitor Cdc2, one MIM unit
family      cap
unit_width  8.11
unit_length 8.11
rows        1
columns     1
