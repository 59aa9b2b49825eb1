# Gate bias bypass capacitor of M3, one MIM unit
family      cap
unit_width  26
unit_length 26
rows        1
columns     1
