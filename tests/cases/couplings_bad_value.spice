C0 pd GND 2f
C1 pd RST 1.2x
C2 ow GND 1f
C3 s0 GND 1f
