# Floorplan of the four spirals in 480 um quadrants
family      floorplan
quadrant    480.0
keepout     30.0
lower_left  spiral_l1
lower_right spiral_l2
upper_left  spiral_l3
upper_right spiral_lout
