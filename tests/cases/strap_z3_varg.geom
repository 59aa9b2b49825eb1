# Strap of Z3 from L3's LB to the varactor's gate spine on Metal3
family  strap
bottom  metal3
width   12.0
height  11.7
length  20.0
via1    0
via2    0
via3    600
via4    600
topvia1 169
topvia2 36
