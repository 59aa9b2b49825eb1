# A key without its value
family       mos
device       sg13_lv_nmos
fingers      8
finger_width 2.0
length       0.13
dummies
