mirror cells at 10 uA, each output held at its input's voltage

Vdd vdd 0 {vdd}

* nmos pair and ratio mirror: the bench current flows into the input diode
Inp vdd np_in 10u
Xnp np_in np_out np_in 0 0 nmos_pair
Enp np_hold 0 np_in 0 1
Vnp np_out np_hold 0

Inr vdd nr_in 10u
Xnr nr_in nr_out nr_in 0 0 nmos_ratio4
Enr nr_hold 0 nr_in 0 1
Vnr nr_out nr_hold 0

* pmos pair and ratio mirror: the bench current is drawn out of the input diode
Ipp pp_in 0 10u
Xpp pp_in pp_out pp_in vdd vdd pmos_pair
Epp pp_hold 0 pp_in 0 1
Vpp pp_out pp_hold 0

Ipr pr_in 0 10u
Xpr pr_in pr_out pr_in vdd vdd pmos_ratio4
Epr pr_hold 0 pr_in 0 1
Vpr pr_out pr_hold 0

* the reference's split-source mirror, both sources on the supply
Ism sm_in 0 10u
Xsm sm_in sm_out sm_in vdd vdd vdd tcrs_m34
Esm sm_hold 0 sm_in 0 1
Vsm sm_out sm_hold 0

.control
set num_threads=1
op
let np = -i(vnp) / 10u
let nr = -i(vnr) / 10u
let pp = i(vpp) / 10u
let pr = i(vpr) / 10u
let sm = i(vsm) / 10u
echo "mirror nmos_pair $&np"
echo "mirror nmos_ratio4 $&nr"
echo "mirror pmos_pair $&pp"
echo "mirror pmos_ratio4 $&pr"
echo "mirror tcrs_m34 $&sm"
echo "pair_ratio = $&np"
.endc
.end
