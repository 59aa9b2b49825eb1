# Gate bias bypass capacitor of M3, one MIM unit
family      cap
unit_width  25.765
unit_length 25.765
rows        1
columns     1
