.subckt top p n
.subckt inner a b
.ends
.ends
