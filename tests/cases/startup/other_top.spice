* mirror and stack under another top name
.subckt tcrs_core vp vn
xm34 c a c vp s3 vp tcrs_m34
xsu1 c c k1 vn tcrs_su
.ends
