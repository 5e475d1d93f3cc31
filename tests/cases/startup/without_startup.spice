* reference of two loop devices and a start-up stack, one instance on two lines
.subckt tcrs vp vn
X1 a b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6
X4 c c vp vp sky130_fd_pr__pfet_g5v0d10v5
+ w=32 l=4
.ends tcrs
