* stand-in of the reference
* Nodes a and c are only there because the start-up deck sets their initial
* conditions.
.subckt tcrs vp vn
R1 vp vn 1meg tc1=1e-3
I1 vp vn pwl(0 0 3u 5u)
Ra a vn 1meg
Rc c vn 1meg
.ends tcrs
