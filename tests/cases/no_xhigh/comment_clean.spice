* kit devices under the reference, a res_xhigh_po named in each form of comment
.subckt tcrs vp vn
xm1 a b vn vn pair_n $ sky130_fd_pr__res_xhigh_po_0p35
xr1 b vn vn array_high // sky130_fd_pr__res_xhigh_po_0p35
xsu1 c c k1 vn stack ; sky130_fd_pr__res_xhigh_po_0p35
X4 c c vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=4	$ sky130_fd_pr__res_xhigh_po
  * xr9 vp c vn sky130_fd_pr__res_xhigh_po_0p35 l=10
$ xr9 vp c vn sky130_fd_pr__res_xhigh_po_0p35 l=10
// xr9 vp c vn sky130_fd_pr__res_xhigh_po_0p35 l=10
; xr9 vp c vn sky130_fd_pr__res_xhigh_po_0p35 l=10
r1 vp n$1 sky130_fd_pr__res_generic_m1 w=1 l=10
r2 n$1 vn 10k
.ends
.subckt pair_n d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=6.085
.ends pair_n
.subckt array_high p n b
X1 p j1 b sky130_fd_pr__res_high_po_0p69 l=26.220
X2 j1 n b $ sky130_fd_pr__res_xhigh_po_0p35
+ sky130_fd_pr__res_high_po_0p69 l = 26.220 // sky130_fd_pr__res_xhigh_po_0p35
.ends array_high
.subckt stack d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3
.ends stack
.param wp=32
