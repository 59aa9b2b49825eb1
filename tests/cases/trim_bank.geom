# Trim bank at VARG: 1, 2 and 4 MIM units, each bit switched to VSS
family              trim_bank
unit_width          5.72
unit_length         5.72
switch_finger_width 2.5
switch_fingers      8
length              0.13
dummies             1
