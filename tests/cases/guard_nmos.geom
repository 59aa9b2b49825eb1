# Four nmos_8x2 devices in one p+ ring
family guard
device nmos_8x2
count  4
