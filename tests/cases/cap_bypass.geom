# VVAR bypass capacitor, a 2 by 2 array of MIM units
family      cap
unit_width  71.16
unit_length 71.16
rows        2
columns     2
