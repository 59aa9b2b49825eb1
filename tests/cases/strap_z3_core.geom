# Strap of Z3 from CORE on Metal1 to L3's LA
family  strap
bottom  metal1
width   12.0
height  11.7
length  20.0
via1    600
via2    600
via3    600
via4    600
topvia1 169
topvia2 36
