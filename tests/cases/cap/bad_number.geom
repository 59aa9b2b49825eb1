# A cap whose width is written with a unit
family      cap
unit_width  10um
unit_length 10.0
rows        1
columns     1
