operating point of the reference at 5 V

Vdd vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

.options reltol=1e-5

* branch currents from the first finger of M1 and of M4 times their
* finger counts; the schematic netlist keeps these instance names
.control
set num_threads=1
op
let it_ua = i(vit) * 1e6
let i1_ua = @m.xdut.xm1.x1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let i2_ua = @m.xdut.xm34.x1.msky130_fd_pr__pfet_g5v0d10v5[id] * 4e6
let node_a_v = v(xdut.a)
let node_b_v = v(xdut.b)
let node_c_v = v(xdut.c)
let node_s3_v = v(xdut.s3)
let vsd3_v = v(xdut.s3) - v(xdut.a)
echo "it_ua = $&it_ua"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "node_a_v = $&node_a_v"
echo "node_b_v = $&node_b_v"
echo "node_c_v = $&node_c_v"
echo "node_s3_v = $&node_s3_v"
echo "vsd3_v = $&vsd3_v"
.endc
.end
