* couplings of the switching lines into the amplifier nodes and one storage node, for the line table
C1 pd RST 0.15f
C2 RST pd 0.05f
C3 ow SAMPLE0 0.1f
C4 nl WRITE_LOAD 0.04f
C5 s0 SAMPLE0 0.12f
C6 INJ gnd 1f
C7 WRITE_INPUT gnd 1f
C8 READ gnd 1f
C9 s0 gnd 30f
