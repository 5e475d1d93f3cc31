* a $ comment inside an expression, which ngspice cuts off there
.subckt tcrs vp vn
X1 vp vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={2 $ 3}
.ends tcrs
