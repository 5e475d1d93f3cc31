* a subcircuit without its .ends
.subckt tcrs vp vn
xm1 a b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
