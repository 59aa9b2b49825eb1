# A command substitution, which the reader must not run
family       mos
device       sg13_lv_nmos
fingers      {[exit 7]}
finger_width 2.0
length       0.13
dummies      1
