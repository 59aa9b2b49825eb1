# Spiral L1 of Z1, near 2.69 nH
family        spiral
outer         336.70
width         12.0
spacing       2.5
turns         2
shield_finger 2.0
shield_slot   5.2
