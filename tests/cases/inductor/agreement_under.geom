# Thin spiral whose two inductance formulas differ by 9.999 %, just under the limit
family        spiral
outer         197.9
width         4.0
spacing       2.0
turns         1.5
parallel      0
shield_finger 2.0
shield_slot   5.2
