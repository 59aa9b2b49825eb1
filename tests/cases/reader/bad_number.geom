# A length with its unit written in
family       mos
device       sg13_lv_nmos
fingers      8
finger_width 2.0um
length       0.13
dummies      1
