# Spiral L1 of Z1, near 2.65 nH
family        spiral
outer         265.0
width         12.0
spacing       2.5
turns         2.5
parallel      1
shield_finger 2.0
shield_slot   5.2
