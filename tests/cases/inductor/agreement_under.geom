# Thin spiral whose two inductance formulas differ by 9.97 %, just under the limit
family        spiral
outer         282.0
width         4.0
spacing       2.0
turns         2
shield_finger 2.0
shield_slot   2.0
