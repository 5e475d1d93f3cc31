* an X line that names a binned model, which the kit holds only inside its subcircuit
.subckt tcrs vp vn
X1 vp vn vn vn sky130_fd_pr__nfet_g5v0d10v5__model w=0.42 l=1
.ends tcrs
