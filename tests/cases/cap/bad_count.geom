# A cap with half a row
family      cap
unit_width  10.0
unit_length 10.0
rows        1.5
columns     1
