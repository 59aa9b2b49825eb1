# Spiral Lout of the output tank, near 1.12 nH
family        spiral
outer         224.10
width         20.0
spacing       2.5
turns         2
shield_finger 2.0
shield_slot   5.2
