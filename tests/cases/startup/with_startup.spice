* reference of two loop devices and a start-up stack, one instance on two lines
.subckt tcrs vp vn
X1 a b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6
xsu1 c c k1 vn
+ sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3
XSU2 k1 k1 a vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.3
X4 c c vp vp sky130_fd_pr__pfet_g5v0d10v5
+ w=32 l=4
.ends tcrs
