total current of the reference against the voltage across it, from 2 V to the supply

Vcell vdd 0 {vdd}
Vit vdd vp 0
Xdut vp 0 tcrs

.options reltol=1e-5
.dc Vcell 2 {vdd} 10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata line.dat i(vit)
.endc
.end
