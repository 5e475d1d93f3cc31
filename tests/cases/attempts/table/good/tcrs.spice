.subckt tcrs vp vn
xm34 c a c vp s3 vp tcrs_m34
xr3 vp s3 vn tcrs_r3
xm2 c a b vn tcrs_m2_nvt
xm1 a b vn vn tcrs_m1
xr1d b vn vn tcrs_r1_ndhv
.ends
