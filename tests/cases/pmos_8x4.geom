# PMOS, eight fingers of 4 um
family       mos
device       sg13_lv_pmos
fingers      8
finger_width 4.0
length       0.13
dummies      1
