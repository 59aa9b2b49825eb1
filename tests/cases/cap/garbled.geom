# A cap whose braces do not close
family      cap
unit_width  {10.0
unit_length 10.0
rows        1
columns     1
