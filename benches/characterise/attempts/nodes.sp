node voltages of an attempt at 5 V, for the node C stack

Vdd vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

.options reltol=1e-5

.control
set num_threads=1
op
let it_ua = i(vit) * 1e6
let vgs1_v = v(xdut.b)
let vds2_v = v(xdut.c) - v(xdut.b)
let vsg4_v = v(vp) - v(xdut.c)
let node_a_v = v(xdut.a)
echo "it_ua = $&it_ua"
echo "vgs1_v = $&vgs1_v"
echo "vds2_v = $&vds2_v"
echo "vsg4_v = $&vsg4_v"
echo "node_a_v = $&node_a_v"
.endc
.end
