native follower M2 with its source 1.7 V above the body, as in the reference

* drain 2 V above the source, near V_DS of M2 in the reference at 5 V
Vs s 0 1.7
Vd d 0 3.7
Vg g 0 1.7
Xdut d g s 0 tcrs_m2_nvt

* the same row with its source on the body
Vs0 s0 0 0
Vd0 d0 0 2.0
Vg0 g0 0 0
Xzero d0 g0 s0 0 tcrs_m2_nvt

* the default gmin of 1e-12 S across the junctions alone would draw about
* 30 pA, more than the row's own current with its gate on the body
.options gmin=1e-15

.control
set num_threads=1
op
let off_na = -i(vd) * 1e9
echo "id_vgs0_na = $&off_na"
let off0_na = -i(vd0) * 1e9
echo "id_vgs0_vsb0_na = $&off0_na"
alter vg 0
op
let body_pa = -i(vd) * 1e12
echo "id_gate_on_body_pa = $&body_pa"
dc vg 1.2 2.9 1m
let id = -i(vd)
let vgs = v(g) - 1.7
meas dc vgs_9ua_v find vgs when id=9e-6
echo "vgs_9ua_v = $&vgs_9ua_v"
.endc
.end
