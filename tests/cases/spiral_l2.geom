# Spiral L2 of Z2, near 0.954 nH
family        spiral
outer         175.0
width         18.0
spacing       2.5
turns         2.5
parallel      1
shield_finger 2.0
shield_slot   5.2
