held-off injection of the start-up stack alone, today's and segmented

* the cell only supplies tcrs_su
Vdd vdd 0 {vdd}
Xdut vdd 0 tcrs

* node A at vn and node C at the supply, as in the held-off run
Vtwo two 0 {vdd}
Xtwo1 two two k1 0 tcrs_su
Xtwo2 k1 k1 0 0 tcrs_su

* each diode as four tcrs_su in series with every gate on its top
Vfour four 0 {vdd}
Xfour1 four four n2 0 tcrs_su
Xfour2 n2 four n3 0 tcrs_su
Xfour3 n3 four n4 0 tcrs_su
Xfour4 n4 four m1 0 tcrs_su
Xfour5 m1 m1 m2 0 tcrs_su
Xfour6 m2 m1 m3 0 tcrs_su
Xfour7 m3 m1 m4 0 tcrs_su
Xfour8 m4 m1 0 0 tcrs_su

.options reltol=1e-5

.control
set num_threads=1
op
let two = -i(vtwo) * 1e9
let four = -i(vfour) * 1e9
echo "injection_na = $&two"
echo "injection_segments_4_na = $&four"
.endc
.end
