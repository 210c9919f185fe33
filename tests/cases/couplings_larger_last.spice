C0 pd RST 1f
C1 pd SAMPLE0 2f
C2 ow GND 1f
C3 s0 GND 1f
