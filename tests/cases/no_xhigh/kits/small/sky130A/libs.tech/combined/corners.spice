.lib typical
.subckt sky130_fd_pr__res_high_po_0p69 r0 r1 b l=1
.ends sky130_fd_pr__res_high_po_0p69
.endl typical

.lib fast
.subckt sky130_fd_pr__res_high_po_fast r0 r1 b l=1
.ends sky130_fd_pr__res_high_po_fast
.endl fast
