# Core varactor, five rows of 30 fingers
family       varactor
rows         5
fingers      30
finger_width 2.0
length       0.5
