one segment of each of R1's resistor types beside the reference, at 27 C

Vdd vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

* 1 V across each, substrate at ground
Vnd nd 0 1
Xnd nd 0 0 sky130_fd_pr__res_generic_nd__hv w=0.42 l=42.945
Vpo po 0 1
Xpo po 0 0 sky130_fd_pr__res_high_po_0p69 l=43.125

.options reltol=1e-5

.control
set num_threads=1
op
let it_ua = i(vit) * 1e6
let nd_segment_ohm = -1 / i(vnd)
let po_segment_ohm = -1 / i(vpo)
echo "it_ua = $&it_ua"
echo "nd_segment_ohm = $&nd_segment_ohm"
echo "po_segment_ohm = $&po_segment_ohm"
.endc
.end
