# Small spiral of the shield rule's planted cases, with the library's 2 um shield
family        spiral
outer         100.0
width         6.0
spacing       2.0
turns         2.0
shield_finger 2.0
shield_slot   2.0
