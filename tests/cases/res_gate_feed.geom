# Gate bias feed resistor of M3, six segments of 0.5 um by 58.145 um
family   res
width    0.5
length   58.145
segments 6
