* the reference places a subcircuit that the file does not define
.subckt tcrs vp vn
xm1 a b vn vn pair_n
xbias c vn bias_tail
.ends tcrs
.subckt pair_n d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=6.085
.ends pair_n
