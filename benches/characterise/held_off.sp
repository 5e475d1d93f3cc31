held-off start of the reference at a fixed supply

Vdd vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

* no uic, so the initial operating point holds these nodes and solves the rest
.ic v(xdut.a)=0 v(xdut.c)={vdd} v(vp)={vdd}

.options reltol=1e-5

* node A and node C are written so that a lost hold can be seen at t = 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 50u 0 10n
wrdata held_off.dat i(vit) v(xdut.a) v(xdut.c) v(vdd)
.endc
.end
