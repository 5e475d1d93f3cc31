* a res_xhigh_po array is defined in the file but not placed in the reference
.subckt tcrs vp vn
xm1 a b vn vn pair_n
.ends tcrs
.subckt pair_n d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=6.085
.ends pair_n
.subckt array_xhigh p n b
X1 p n b sky130_fd_pr__res_xhigh_po_1p41 l=14.100
.ends array_xhigh
