* a bipolar element, a kind that the check does not read
.subckt tcrs vp vn
q1 vp vn vn pnp_foreign
.ends tcrs
