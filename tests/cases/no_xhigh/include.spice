* the reference brings in its resistor from another file
.subckt tcrs vp vn
.include tcrs_r1.spice
.ends tcrs
