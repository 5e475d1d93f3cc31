total current of the reference from 0 to 100 C

Vdd vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

.options reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 100 1
wrdata temp.dat i(vit)
.endc
.end
