total current of the reference below a series source of 0 to 1.5 V from the supply

Vdd vdd 0 {vdd}
Vload vdd vs 0
Vit vs vp 0
Xdut vp 0 tcrs

.options reltol=1e-5
.dc Vload 0 1.5 10m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata load.dat i(vit)
.endc
.end
