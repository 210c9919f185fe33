C0 ni GND 2f
C1 ow GND 1f
C2 s0 GND 1f
