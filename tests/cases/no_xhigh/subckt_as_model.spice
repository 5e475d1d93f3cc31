* an M line that names the kit's subcircuit as its model
.subckt tcrs vp vn
m1 vp vn vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends tcrs
