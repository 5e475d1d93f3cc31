start-up of the reference from a 10 us ramp, and from the supply with its loop held off

* the ramp run
Vramp ramp 0 pwl(0 0 10u {vdd})
Vitr ramp vp_ramp 0
Xramp vp_ramp 0 tcrs

* the held-off run starts with vp at vdd, node A low and the PMOS gate high,
* so that no step at t = 0 kicks node A through the drain-to-well capacitance of M3
Vheld held 0 {vdd}
Vith held vp_held 0
Xheld vp_held 0 tcrs

* the holds are solved in the operating point without uic, because uic sets only
* the named piece of an extracted net. ngspice drops them when that operating point
* falls back to its transient solution, so benches/tcrs.tcl checks both nodes at
* t = 0 and the log
.ic v(xheld.a)=0 v(xheld.c)={vdd} v(vp_held)={vdd} v(held)={vdd}

.options reltol=1e-5

* a maximum step of 10 ns resolves the settle time to well under 0.1 us
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 50u 0 10n
wrdata startup.dat i(vitr) i(vith) v(xheld.a) v(xheld.c)
.endc
.end
