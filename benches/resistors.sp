resistor arrays with 1 V across each

* the substrate and ring of every array at ground
V1 a1 0 1
X1 a1 0 0 res_xhigh_4x10
V2 a2 0 1
X2 a2 0 0 res_high_4x10
V3 a3 0 1
X3 a3 0 0 res_nd_4x20
V4 a4 0 1
X4 a4 0 0 res_high_r1
V5 a5 0 1
X5 a5 0 0 res_ndhv_4x20
V6 a6 0 1
X6 a6 0 0 tcrs_r1_ndhv

.control
set num_threads=1
op
let r1 = -1 / i(v1)
let r2 = -1 / i(v2)
let r3 = -1 / i(v3)
let r4 = -1 / i(v4)
let r5 = -1 / i(v5)
let r6 = -1 / i(v6)
echo "resistor res_xhigh_4x10 $&r1"
echo "resistor res_high_4x10 $&r2"
echo "resistor res_nd_4x20 $&r3"
echo "resistor res_high_r1 $&r4"
echo "resistor res_ndhv_4x20 $&r5"
echo "resistor tcrs_r1_ndhv $&r6"
.endc
.end
