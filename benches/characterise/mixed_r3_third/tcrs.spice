* R3 split into res_high_po at vp over res_generic_nd__hv at s3
.subckt tcrs vp vn
xm1 a b vn vn tcrs_m1
xm2 c a b vn tcrs_m2_nvt
xm34 c a c vp s3 vp tcrs_m34
xr1p b m vn tcrs_r1_po
xr1d m vn vn tcrs_r1_ndhv
xr3p vp r3 vn tcrs_r3_po
xr3d r3 s3 vn tcrs_r3_ndhv
xsu1 c c k1 vn tcrs_su
xsu2 k1 k1 a vn tcrs_su
.ends
