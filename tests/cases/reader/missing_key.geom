# No length
family       mos
device       sg13_lv_nmos
fingers      8
finger_width 2.0
dummies      1
