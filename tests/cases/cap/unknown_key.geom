# A cap with a key that the family does not have
family      cap
unit_width  10.0
unit_length 10.0
rows        1
columns     1
spacing     0.6
