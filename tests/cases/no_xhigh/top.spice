* reference of kit devices and res_high_po arrays, with a start-up stack
.subckt tcrs vp vn
*.PININFO vp:B vn:B
xm1 a b vn vn pair_n
xr1 b vn vn array_high
xsu1 c c k1 vn stack
X4 c c vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=4
xr9 vp c vn sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
.subckt pair_n d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=6.085
X2 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=6.085
.ends pair_n
.subckt array_high p n b
X1 p j1 b sky130_fd_pr__res_high_po_0p69 l=26.220
X2 j1 n b
+ sky130_fd_pr__res_high_po_0p69 l = 26.220
.ends array_high
.subckt stack d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3
.ends stack
.param wp=32
