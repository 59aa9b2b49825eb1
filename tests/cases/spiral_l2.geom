# Spiral L2 of Z2, near 0.941 nH
family        spiral
outer         194.60
width         18.0
spacing       2.5
turns         2
shield_finger 2.0
shield_slot   5.2
