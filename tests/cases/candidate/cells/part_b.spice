* part_b taken as it stands
.subckt part_b p n b
X1 p n b sky130_fd_pr__res_high_po_0p69 l=3.450
.ends part_b
