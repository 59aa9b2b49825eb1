# Unit inverter, two fingers each side
family       inverter
nmos_fingers 2
nmos_width   1.0
pmos_fingers 2
pmos_width   2.0
length       0.13
dummies      1
