# Spiral L1 of Z1, near 2.65 nH
family        spiral
outer         336.70
width         12.0
spacing       2.5
turns         2.0
shield_finger 2.0
shield_slot   2.0
