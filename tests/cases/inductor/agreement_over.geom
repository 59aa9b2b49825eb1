# Thin spiral whose two inductance formulas differ by 10.03 %, just over the limit
family        spiral
outer         283.5
width         4.0
spacing       2.0
turns         2
shield_finger 2.0
shield_slot   2.0
