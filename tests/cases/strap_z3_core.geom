# Strap of Z3 from CORE on Metal1 to L3's LA
family  strap
bottom  metal1
width   12.0
height  5.82
length  20.0
via1    300
via2    300
via3    300
via4    300
topvia1 78
topvia2 18
