# VVAR bypass capacitor, a 2 by 2 array of MIM units
family      cap
unit_width  70
unit_length 70
rows        2
columns     2
