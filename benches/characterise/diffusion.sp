R1's HV diffusion array and the first design's res_high_po R1 from 0 to 100 C

* 1 V across each, the substrate and ring at ground
V1 a1 0 1
Xndhv a1 0 0 tcrs_r1_ndhv
V2 a2 0 1
Xhigh a2 0 0 tcrs_r1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 100 1
let r_ndhv = -1 / i(v1)
let r_high = -1 / i(v2)
wrdata resistors_temp.dat r_ndhv r_high
.endc
.end
