* ideal stand-ins of the mirror cells
* Each ratio differs from the drawn one and from the others, so a test can
* tell the mirrors apart, and the input from the output.

.subckt nmos_pair d1 d2 g s b
Vin d1 x 0
R1 x s 100k
F1 d2 s Vin 1.02
.ends nmos_pair

.subckt nmos_ratio4 din dout g s b
Vin din x 0
R1 x s 100k
F1 dout s Vin 4.1
.ends nmos_ratio4

.subckt pmos_pair d1 d2 g s b
Vin s x 0
R1 x d1 100k
F1 s d2 Vin 0.99
.ends pmos_pair

.subckt pmos_ratio4 din dout g s b
Vin s x 0
R1 x din 100k
F1 s dout Vin 3.96
.ends pmos_ratio4

.subckt tcrs_m34 din dout g sin sout b
Vin sin x 0
R1 x din 100k
F1 sout dout Vin 3.98
.ends tcrs_m34
