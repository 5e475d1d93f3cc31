current that holds node A of the reference's core without its start-up

* the whole cell, for the started value of node A
Vdd vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

* the core without its stack, node A forced
Vcore vdd vp_core 0
Xcore vp_core 0 forced tcrs_bare
Vforce forced 0 0

.options reltol=1e-5

* the sweep runs 0.1 V past the started value of node A, because the core's
* own zero lies a few uV from the cell's and may fall on either side of it
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let it_ua = i(vit) * 1e6
let started = v(xdut.a)
let stop = started + 0.1
let step = (stop + 0.2) / 600
echo "it_ua = $&it_ua"
echo "node_a_started_v = $&started"
set stop = "$&stop"
set step = "$&step"
let m3_na = @m.xcore.xm34.x5.msky130_fd_pr__pfet_g5v0d10v5[id] * 16e9
let core_na = i(vforce) * 1e9
echo "m3_0v_na = $&m3_na"
echo "core_0v_na = $&core_na"
dc vforce -0.2 $stop $step
let core = i(vforce)
wrdata zero_probe.dat core
.endc
.end
