# Four pmos_8x4 devices in one n+ ring
family guard
device pmos_8x4
count  4
