* a res_xhigh_po on a net whose name holds a $, which opens no comment
.subckt tcrs vp vn
xr9 vp c$1 vn sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends tcrs
