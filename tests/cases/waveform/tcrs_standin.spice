* stand-in for the reference: 1 MOhm with a temperature coefficient of
* 1e-3 per K, in parallel with a current that rises from 0 to 5 uA in 3 us;
* nodes a and c are there for the start-up bench's initial conditions
.subckt tcrs vp vn
R1 vp vn 1meg tc1=1e-3
I1 vp vn pwl(0 0 3u 5u)
Ra a vn 1meg
Rc c vn 1meg
.ends tcrs
