# Strap of Z3 from L3's LB to the varactor's gate spine on Metal3
family  strap
bottom  metal3
width   12.0
height  5.82
length  20.0
via1    0
via2    0
via3    300
via4    300
topvia1 78
topvia2 18
