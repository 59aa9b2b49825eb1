# Unbalanced brace
family  mos
device  {sg13_lv_nmos
fingers 8
