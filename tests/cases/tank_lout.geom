# Output tank: spiral_lout with its LB lead on M3's drain
family tank
spiral spiral_lout
device nmos_8x2
stack  6.0
