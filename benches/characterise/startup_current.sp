current of the reference's start-up stack, started and held off

* the reference itself, with the stack's current read from the drain-end
* segment of the first diode and the dummy on its drain; the schematic
* netlist keeps these instance names
Vdd vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

* the stack alone, as the held-off loop sees it: node A at vn and node C
* one V_SG below vp at most, so 5.0 V, 3.8 V and 3.3 V across it
Vstack top 0 5.0
Vis top stack_top 0
Xsu1 stack_top stack_top k1 0 tcrs_su
Xsu2 k1 k1 0 0 tcrs_su

.options reltol=1e-5

.control
set num_threads=1
alter vdd 3.2
op
let residual = (@m.xdut.xsu1.x1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xsu1.x6.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
let total = i(vit) * 1e6
let node_c = v(xdut.c)
let node_a = v(xdut.a)
echo "residual_3v2_na = $&residual"
echo "it_3v2_ua = $&total"
echo "node_c_3v2_v = $&node_c"
echo "node_a_3v2_v = $&node_a"
alter vdd 4.0
op
let residual = (@m.xdut.xsu1.x1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xsu1.x6.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
let total = i(vit) * 1e6
let node_c = v(xdut.c)
let node_a = v(xdut.a)
echo "residual_4v0_na = $&residual"
echo "it_4v0_ua = $&total"
echo "node_c_4v0_v = $&node_c"
echo "node_a_4v0_v = $&node_a"
alter vdd 5.0
op
let residual = (@m.xdut.xsu1.x1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xsu1.x6.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
let total = i(vit) * 1e6
let node_c = v(xdut.c)
let node_a = v(xdut.a)
echo "residual_5v0_na = $&residual"
echo "it_5v0_ua = $&total"
echo "node_c_5v0_v = $&node_c"
echo "node_a_5v0_v = $&node_a"
alter vstack 3.3
op
let injection = i(vis) * 1e9
echo "injection_3v3_na = $&injection"
alter vstack 3.8
op
let injection = i(vis) * 1e9
echo "injection_3v8_na = $&injection"
alter vstack 5.0
op
let injection = i(vis) * 1e9
echo "injection_5v0_na = $&injection"
.endc
.end
