* ideal stand-ins of the resistor arrays
* Each value differs from the others, so a test can tell the arrays apart.

.subckt res_xhigh_4x10 p n b
R1 p n 83000
.ends res_xhigh_4x10

.subckt res_high_4x10 p n b
R1 p n 14000
.ends res_high_4x10

.subckt res_nd_4x20 p n b
R1 p n 9400
.ends res_nd_4x20

.subckt res_high_r1 p n b
R1 p n 230000
.ends res_high_r1

.subckt res_ndhv_4x20 p n b
R1 p n 8900
.ends res_ndhv_4x20

.subckt tcrs_r1_ndhv p n b
R1 p n 145000
.ends tcrs_r1_ndhv
