* a res_xhigh_po written as an R element with the kit's model
.subckt tcrs vp vn
R1 vp vn sky130_fd_pr__res_xhigh_po_5p73 l=30
.ends tcrs
