* the start-up stack holds a res_xhigh_po two levels below the reference,
* its model named on a continuation line
.subckt tcrs vp vn
xm1 a b vn vn pair_n
xsu1 c c k1 vn stack
.ends tcrs
.subckt pair_n d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=6.085
.ends pair_n
.subckt stack d g s b
X1 d g m b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3
xload m s b load
.ends stack
.subckt load p n b
XR1 p n b
+ SKY130_FD_PR__RES_XHIGH_PO W=0.35 L=20
.ends load
