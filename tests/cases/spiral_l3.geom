# Spiral L3 of Z3, near 2.61 nH
family        spiral
outer         329.40
width         12.0
spacing       2.5
turns         2
shield_finger 2.0
shield_slot   5.2
