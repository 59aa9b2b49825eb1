# A cap without its unit_length
family      cap
unit_width  10.0
rows        1
columns     1
