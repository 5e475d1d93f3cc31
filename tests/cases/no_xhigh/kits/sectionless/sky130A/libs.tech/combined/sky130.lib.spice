* a library without a tt section
.lib ss
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
.ends sky130_fd_pr__nfet_g5v0d10v5
.endl ss
