* Test stand-ins for the four arrays of benches/resistors.sp: one plain
* resistor each, of a value set apart from the others, so that a test can
* tell each array and the sense of its current. These are ideal elements for
* a test of the bench only; no cell uses them.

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
