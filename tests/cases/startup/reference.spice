* reference with a cell on either side, as the schematic netlist is ordered
.subckt tcrs_m1 d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=6.085
.ends tcrs_m1
.subckt tcrs vp vn
xm1 a b vn vn tcrs_m1
xm2 c a b vn tcrs_m2_nvt
xm34 c a c vp s3 vp tcrs_m34
xr1p b m vn tcrs_r1_po
xr1d m vn vn tcrs_r1_ndhv
xr3 vp s3 vn tcrs_r3
xsu1 c c k1 vn tcrs_su
xsu2 k1 k1 a vn tcrs_su
.ends
.subckt tcrs_su d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=20.000
.ends tcrs_su
