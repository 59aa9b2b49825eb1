# Spiral Lout of the output tank, near 1.1 nH
family        spiral
outer         200.0
width         20.0
spacing       2.5
turns         2.5
parallel      1
shield_finger 2.0
shield_slot   5.2
