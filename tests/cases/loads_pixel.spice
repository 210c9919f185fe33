* loads case, one memory cell
.subckt faps_pixel VDD GND VRST RST INJ WRITE_LOAD WRITE_INPUT SAMPLE0 READ TRIM0 TRIM1 COL
X0 ow SAMPLE0 s0 GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.355 pd=2.71 as=0.355 ps=2.71 w=1 l=0.5
C0 pd GND 3f
C1 VRST pd 0.5f
C2 pd RST 0.1f
C3 RST pd 0.05f
C4 ni pd 0.12f
C5 pd ow 0.004f
C6 ow GND 6f
C7 nl ow 0.4f
C8 ow s0 0.1f
C9 nl GND 7f
C10 WRITE_LOAD nl 1.1f
C11 ni GND 1.2f
C12 sf GND 1.8f
C13 COL sf 0.47f
C14 s0 GND 5.5f
C15 TRIM1 s0 0.2f
.ends faps_pixel
