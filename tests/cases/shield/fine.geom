# Small spiral of the shield rule's planted cases, with a fine shield
family        spiral
outer         100.0
width         6.0
spacing       2.0
turns         2.0
shield_finger 0.3
shield_slot   3.2
