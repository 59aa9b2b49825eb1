# Gate bias resistor Rbias of M3, one segment of 0.5 um by 19.415 um
family   res
width    0.5
length   19.415
segments 1
