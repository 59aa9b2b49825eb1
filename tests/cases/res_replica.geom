# Replica feed resistor, six segments of 0.5 um by 57.5 um
family   res
width    0.5
length   57.5
segments 6
