.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.model sky130_fd_pr__nfet_g5v0d10v5__model.0 nmos level=54
.model sky130_fd_pr__nfet_g5v0d10v5__model.1 nmos level=54
msky130_fd_pr__nfet_g5v0d10v5 d g s b sky130_fd_pr__nfet_g5v0d10v5__model
.ends sky130_fd_pr__nfet_g5v0d10v5
.model sky130_fd_pr__res_generic_m1.0 r rsh=0.125
