* couplings case without a capacitor
.subckt couplings_case GND SAMPLE0
X0 ow SAMPLE0 s0 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
.ends couplings_case
