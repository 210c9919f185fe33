* couplings case, one memory cell
.subckt couplings_case VDD GND VRST RST SAMPLE0 SAMPLE1
+ WRITE_INPUT TRIM0 COL
X0 ow SAMPLE0 s0 GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.5325 pd=3.71 as=0.5325 ps=3.71 w=1.5 l=0.5
C0 pd GND 2f
C1 SAMPLE1 pd 1.14f
C2 VDD pd 5f
C3 pd VRST 4e-15
C4 TRIM0 pd 3f
C5 pd RST 0.2f
C6 RST pd 0.3f
C7 ni pd 0.4f
C8 ow GND 1.5e-15
C9 ow WRITE_INPUT 0.1f
C10 COL ow 0.6f
C11 GND s0 30f
C12 s0 SAMPLE0 0.9f
C13 ow s0 0.2f
C14 s0 nl 0.2f
.ends couplings_case
