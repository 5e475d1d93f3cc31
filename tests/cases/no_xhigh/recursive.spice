* a subcircuit that places itself
.subckt tcrs vp vn
xloop vp vn loop
.ends tcrs
.subckt loop p n
xagain p n loop
.ends loop
