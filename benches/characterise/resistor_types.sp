one segment of each kit resistor type and the reference's R1 and R3 from 0 to 100 C

* 1 V across each segment; the p-diffusion body sits in an n-well on the
* positive end, every other body at ground
V1 a1 0 1
Xhigh a1 0 0 sky130_fd_pr__res_high_po_0p69 l=45.195
V2 a2 0 1
Xpoly a2 0 sky130_fd_pr__res_generic_po w=0.69 l=20
V3 a3 0 1
Xpdiff a3 0 a3 sky130_fd_pr__res_generic_pd w=0.42 l=20
V4 a4 0 1
Xndiff a4 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=20
V5 a5 0 1
Xndhv a5 0 0 sky130_fd_pr__res_generic_nd__hv w=0.42 l=42.945

* R1 as the reference strings it, poly above diffusion, and R3
V6 a6 0 1
Xr1po a6 b6 0 tcrs_r1_po
Xr1nd b6 0 0 tcrs_r1_ndhv
V7 a7 0 1
Xr3 a7 0 0 tcrs_r3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 100 1
let r_high_po = -1 / i(v1)
let r_generic_po = -1 / i(v2)
let r_generic_pd = -1 / i(v3)
let r_generic_nd = -1 / i(v4)
let r_generic_nd__hv = -1 / i(v5)
let r_r1 = -1 / i(v6)
let r_r3 = -1 / i(v7)
wrdata resistors_temp.dat r_high_po r_generic_po r_generic_pd r_generic_nd r_generic_nd__hv r_r1 r_r3
.endc
.end
