# Gate bias resistor Rbias of M3, one segment of 0.5 um by 19.2 um
family   res
width    0.5
length   19.2
segments 1
