Sizing study
============

The reference is the second variant of the total-current source in "Performances of CMOS Thermal-Compensation Total-Current References" (sections 2 and 4): a modified Wilson lower mirror (M1, M2, R1) under a Widlar PMOS upper mirror, with R3 in the source of the output device (normal form) or R2 in the source of the diode (reverse form). The study sizes it for every pair of resistor types in both forms, as the paper does in its Table 1.

Method
------

Each case starts from the same devices: M1 0.42 um wide, M2 10/2 um, and the PMOS mirror at 2/8 um for both devices in the normal form, or 2/8 um (M3) and 8/8 um (M4) in the reverse form. The resistor segments are 1.41 um wide for res_xhigh_po, 0.69 um for res_high_po and 1.0 um for res_generic_nd. Every run is at the typical corner and 5 V.

1. R1 is set by relation (16) and the length of M1 so that I_t is 10 uA, iterated against the simulated core until both settle within 1 %. k_VTn and k_mu_n of M1 are fitted at its own bias in the solved core, and k_R of each chain on one of its own segments. The top mirror's k_m and k_mm come from one of two laws, chosen as described below.
2. R3 or R2 is searched for the least variation of I_t from 0 to 100 C (max - min over I_t at 27 C), by three log scans of nine values each, every candidate with R1 set again by relation (16) at its own m. M1 is not resized during the search, so I_t drifts from 10 uA.
3. The plain mirror of a case has no R3 or R2 and its M4 widened so that sigma = 1/m at the case's m, with R1 solved again by relation (16) at k_m = 0. Its variation is the reference of the verdict. A case reaches second-order compensation when its best curve has a maximum and a minimum inside the range and its variation is at most a third of the plain mirror's.
4. Each case and its plain mirror report their least voltage across the core and the device nearest its triode edge at 5 V and 27 C (abs(V_DS) - abs(V_DSsat) as the model gives them). A case whose least voltage is above 4.0 V is out of headroom, because the line row starts there.
5. Relation (17) is evaluated at every candidate, and the table gives the R3 or R2 at which its residual changes sign beside the one at which the simulated curvature of I_t at 50 C does.
6. Cases with res_xhigh_po run once as ngspice simulates them (about -7 ppm/K) and once with the card's coefficients applied to an equal pair of plain resistors (marked "card"), as an analysis only.

A case has no design where relation (16) asks for more than the devices allow (a V_GS1 under the threshold of M1, or an M1 longer than the 20 um that the model covers) or where neither law of the top mirror gives its drop.

The run of a case ends with a verdict line, which passes when the case has a design whose variation is below that of its plain mirror and fails otherwise. ``make sizing-case`` runs case 5 and is judged by this line. The study writes the result of every case whatever its line says.

Laws of the top mirror
----------------------

The square law gives the paper's relation (9) for k_m and relation (10) for k_mm in the normal form. The paper's relations (2) and (6) for the reverse form belong to the branch reference, whose I_1 is held constant. With I_1 = I_t / (1 + m), as in the total-current reference, the same derivation gives k_m = c (k_mu_p + 2 k_R2) with c = (1 - s) / (s - 2 + (1 - s) q), where s = sqrt(sigma m) and q = m / (1 + m). Its second derivative gives k_mm = c m (dc/dm) (k_mu_p + 2 k_R2)^2 + c (k_mu_pmu_p + 2 k_R2R2), with m dc/dm = (s/2 - (1 - s)^2 m / (1 + m)^2) / (s - 2 + (1 - s) q)^2, which has the form of relation (10). At m = 1.36 and sigma = 0.25 (case 15 of the earlier study), relation (2) gives k_m = 3.03e-4 /K and the total-current form 3.65e-4 /K. Relation (17) as printed also lacks the 2 k_VTnVTn term of the derivative of its first bracket, which is -2 k_VTn^2 for a linear V_T, and prints k_mu_n where k_mu_nmu_n belongs.

The all-region (EKV) law takes each of M3 and M4 as I_D = I_S (ln(1 + exp((V_P - V_S) / (2 U_T))))^2 with every voltage below the n-well. I_S and V_P of each device are fitted from a sweep of its source voltage 20 mV either side of its own, with its gate and drain at the voltages the core gives them at each temperature of the fit. Because both gates are on node C, the drop on the Widlar resistor is 2 U_T times the difference of the two devices' ln(exp(sqrt(I_D / I_S)) - 1), plus the difference of their fitted V_P. Its k_m, c and k_mm come from numerical derivatives of the balance of the mirror at constant I_t.

Both laws are evaluated at the solved core at 27 C, and the one closer to its drop on R3 or R2 is used. A design where neither is within 5 % is refused.

The slope model closes k_m on k_It, because away from the compensated point k_m = c (k_mu_p + 2 k_Rw + k_It). With k_m taken at k_It = 0, k_It = (V_Tn A - I_2 R1 B) / (I_2 R1 + V_Tn + c ((2 + m) / (1 + m) I_2 R1 - q V_Tn)), where A and B are the brackets of relation (16). The sizing's tests solve an ideal square-law core and an ideal EKV core in Tcl and hold this model within 1 % of their dI_t/dT at 0.8 and 1.25 times R1. Without the closing term the same tests find the normal core more than 10 % high and the reverse core more than 20 % low at both points.

Results
-------

.. generated by sizing/main.tcl report from the results of make study; not for editing

The table below was made by ``make study`` at commit cca1ea5. The least voltage is the lowest supply at tt and 27 C from which I_t stays within 1 % of its value at 5.0 V, and a case whose least voltage is above 4.0 V is out of headroom.

.. list-table:: Cases of the study (I_t over 0 to 100 C at tt)
   :header-rows: 1

   * - Case
     - Form
     - R1
     - R2 or R3
     - Mirror law
     - R1 (kOhm)
     - R2 or R3 (kOhm)
     - R2 or R3 by relation (17) (kOhm)
     - R2 or R3 of zero curvature (kOhm)
     - m
     - I_t at 27 C (uA)
     - Variation (%)
     - Least voltage (V)
     - Least saturation margin (V)
     - Without R2 or R3 (%)
     - Least voltage without R2 or R3 (V)
     - Least saturation margin without R2 or R3 (V)
     - W4 without R2 or R3 (um)
     - Verdict
   * - 1
     - normal
     - xhigh_po
     - R3 xhigh_po
     - ekv
     - 161.5
     - 115.84
     - none
     - none
     - 2.08
     - 9.79
     - 0.224
     - 3.53
     - M4 1.27
     - 7.047
     - 3.10
     - M4 1.16
     - 4.155
     - first order only
   * - 2
     - normal
     - xhigh_po
     - R3 high_po
     - ekv
     - 195.1
     - 44.75
     - none
     - none
     - 1.43
     - 9.95
     - 0.236
     - 3.53
     - M4 1.25
     - 3.871
     - 3.34
     - M4 1.21
     - 2.860
     - first order only
   * - 3
     - normal
     - xhigh_po
     - R3 generic_nd
     - ekv
     - 192.4
     - 65.09
     - none
     - none
     - 1.64
     - 9.90
     - 0.192
     - 3.60
     - M4 1.26
     - 2.401
     - 3.38
     - M4 1.20
     - 3.275
     - first order only
   * - 4
     - normal
     - high_po
     - R3 xhigh_po
     - ekv
     - 225.4
     - 61.45
     - none
     - none
     - 1.58
     - 9.85
     - 0.557
     - 3.80
     - M2 1.16
     - 7.183
     - 3.48
     - M4 1.18
     - 3.165
     - first order only
   * - 5
     - normal
     - high_po
     - R3 high_po
     - ekv
     - 239.1
     - 59.70
     - none
     - none
     - 1.57
     - 9.84
     - 0.659
     - 3.88
     - M2 1.09
     - 5.762
     - 3.61
     - M4 1.19
     - 3.145
     - first order only
   * - 6
     - normal
     - high_po
     - R3 generic_nd
     - ekv
     - 264.3
     - 54.76
     - none
     - none
     - 1.54
     - 9.87
     - 0.597
     - 4.04
     - M3 0.94
     - 2.860
     - 3.85
     - M4 1.20
     - 3.080
     - first order only, out of headroom
   * - 7
     - normal
     - generic_nd
     - R3 xhigh_po
     - ekv
     - 295.7
     - 159.05
     - none
     - none
     - 2.44
     - 9.22
     - 0.257
     - 4.51
     - M3 0.42
     - 13.277
     - 3.77
     - M4 1.12
     - 4.880
     - first order only, out of headroom
   * - 8
     - normal
     - generic_nd
     - R3 high_po
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, M1 would need L over the 20.0 um that the kit's model covers
   * - 9
     - normal
     - generic_nd
     - R3 generic_nd
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, M1 would need L over the 20.0 um that the kit's model covers
   * - 10
     - reverse
     - xhigh_po
     - R2 xhigh_po
     - ekv
     - 225.2
     - 18.49
     - none
     - none
     - 2.65
     - 10.02
     - 0.231
     - 3.83
     - M4 1.16
     - 7.296
     - 4.06
     - M3 0.96
     - 5.300
     - first order only
   * - 11
     - reverse
     - xhigh_po
     - R2 high_po
     - ekv
     - 208.9
     - 16.15
     - none
     - none
     - 2.76
     - 10.03
     - 0.255
     - 3.71
     - M4 1.16
     - 4.665
     - 3.85
     - M4 1.18
     - 5.520
     - first order only
   * - 12
     - reverse
     - xhigh_po
     - R2 generic_nd
     - ekv
     - 201.5
     - 20.19
     - none
     - 0.57
     - 2.53
     - 9.97
     - 0.229
     - 3.61
     - M4 1.16
     - 2.575
     - 3.69
     - M4 1.18
     - 5.065
     - first order only
   * - 13
     - reverse
     - high_po
     - R2 xhigh_po
     - ekv
     - 318.5
     - 17.75
     - none
     - 47.62
     - 2.70
     - 10.05
     - 0.350
     - 4.61
     - M3 0.40
     - 3.618
     - 4.95
     - M3 -0.14
     - 5.410
     - first order only, out of headroom, M3 in triode without R2 or R3
   * - 14
     - reverse
     - high_po
     - R2 high_po
     - ekv
     - 294.0
     - 16.83
     - 36.81
     - 40.10
     - 2.74
     - 9.97
     - 0.204
     - 4.40
     - M3 0.63
     - 4.575
     - 4.75
     - M3 0.23
     - 5.480
     - first order only, out of headroom
   * - 15
     - reverse
     - high_po
     - R2 generic_nd
     - ekv
     - 288.4
     - 25.23
     - none
     - 67.67
     - 2.33
     - 9.89
     - 0.187
     - 4.27
     - M3 0.78
     - 4.224
     - 4.49
     - M3 0.52
     - 4.650
     - first order only, out of headroom
   * - 16
     - reverse
     - generic_nd
     - R2 xhigh_po
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, M1 would need L over the 20.0 um that the kit's model covers
   * - 17
     - reverse
     - generic_nd
     - R2 high_po
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, M1 would need L over the 20.0 um that the kit's model covers
   * - 18
     - reverse
     - generic_nd
     - R2 generic_nd
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, M1 would need L over the 20.0 um that the kit's model covers
   * - 1 (card)
     - normal
     - xhigh_po (card)
     - R3 xhigh_po (card)
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, relation (16) puts V_GS1 at 0.580 V, under the threshold of M1
   * - 2 (card)
     - normal
     - xhigh_po (card)
     - R3 high_po
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, relation (16) puts V_GS1 at 0.620 V, under the threshold of M1
   * - 3 (card)
     - normal
     - xhigh_po (card)
     - R3 generic_nd
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, relation (16) puts V_GS1 at 0.634 V, under the threshold of M1
   * - 4 (card)
     - normal
     - high_po
     - R3 xhigh_po (card)
     - ekv
     - 139.1
     - 267.20
     - none
     - none
     - 3.27
     - 9.64
     - 0.241
     - 3.57
     - M4 1.29
     - 15.000
     - 2.84
     - M4 1.11
     - 6.535
     - first order only
   * - 7 (card)
     - normal
     - generic_nd
     - R3 xhigh_po (card)
     - ekv
     - 275.8
     - 63.25
     - 244.75
     - 188.41
     - 1.56
     - 9.55
     - 0.314
     - 4.09
     - M3 0.89
     - 16.963
     - 3.49
     - M4 1.13
     - 3.120
     - first order only, out of headroom
   * - 10 (card)
     - reverse
     - xhigh_po (card)
     - R2 xhigh_po (card)
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, M1 would need L under the 0.5 um that the kit's model covers
   * - 11 (card)
     - reverse
     - xhigh_po (card)
     - R2 high_po
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, relation (16) puts V_GS1 at 0.677 V, under the threshold of M1
   * - 12 (card)
     - reverse
     - xhigh_po (card)
     - R2 generic_nd
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, relation (16) puts V_GS1 at 0.666 V, under the threshold of M1
   * - 13 (card)
     - reverse
     - high_po
     - R2 xhigh_po (card)
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no design, M1 would need L over the 20.0 um that the kit's model covers
   * - 16 (card)
     - reverse
     - generic_nd
     - R2 xhigh_po (card)
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - relation (16) gives R1 = -4.829e+06 ohm, which no resistor can be

.. end of the generated table

The Wilson-Widlar rows of the paper's Table 1 are given for comparison only. They were simulated in a 0.35 um CMOS process, and their figures are no pass marks.

.. list-table:: The paper's Table 1, Wilson-Widlar rows
   :header-rows: 1

   * - Row
     - R1 (kOhm)
     - R2 or R3 (kOhm)
     - m
     - Variation (%)
   * - 8
     - PTC, 175
     - R3 PTC, 60
     - 12
     - 0.31
   * - 9
     - ZTC, 90
     - R3 PTC, 45
     - 5
     - 0.47
   * - 10
     - NTC, 82
     - R2 NTC, 18.8
     - 2.8
     - 0.21

No case reaches second-order compensation in this run, and the EKV law was used in every case with a design. The cases with R1 of res_high_po reach 0.56 to 0.66 % in the normal form (cases 4 to 6) and 0.19 to 0.35 % in the reverse form (cases 13 to 15), but every reverse case with R1 of res_high_po needs 4.27 to 4.61 V, so none of them can hold the line row from 4.0 V. In the normal form, cases 4 and 5 stay within headroom (3.80 and 3.88 V) and case 6 just misses it (4.04 V). The res_xhigh_po rows as simulated look good only because ngspice applies no temperature coefficient to its body. With the card's coefficients, every case with res_xhigh_po as R1 has no design, because its negative coefficient pulls the drop on R1 under the threshold of M1 or M1 under the shortest channel. R1 of res_generic_nd asks for a drop near three thresholds, and M1 runs out of length in every such case but case 7 and the card's analysis of case 16, where relation (16) has no positive R1.

The earlier run of this study (at commit 6d45044, with relation (2) for the reverse form and the square law throughout) found case 15 at second order with R2 of 61.52 kOhm. That point lies where M3 leaves saturation. In this run, the candidate of 61.52 kOhm gets R1 = 334.2 kOhm from relation (16), 1.8 % above the earlier 328.2 kOhm, and I_t varies by 4.80 % over 0 to 100 C there against 0.98 % at 43.07 kOhm (candidates kept in the case's result). The simulated curvature of cases 13 and 15 changes sign only in that region.

Where relation (17) and the simulated curvature both change sign within the range and away from the triode edge, they lie 8 % apart in case 14 (36.81 against 40.10 kOhm) and 30 % apart in case 7 with the card's coefficients (244.75 against 188.41 kOhm). In the other cases relation (17) keeps its sign over the whole search, and so does the simulated curvature, except at the low end of case 12's range.

Choice for the reference
------------------------

The reference uses the normal form with R1 and R3 of res_high_po, as the plan's starting point has it. Both resistor types have temperature coefficients that ngspice applies, so the result holds on silicon, and case 5 regulates from 3.88 V with 0.66 % over 0 to 100 C at tt. The reverse form needs over 4.2 V with R1 of res_high_po in every case of this run, so it is not used for the binding design. The slope check below proves the model on the reference as its cells build it (described in "Total-current reference"), whose M3 runs near weak inversion.

Slope check
-----------

``make test`` runs ``sizing/main.tcl reference``, which compares the model's dI_t/dT at 50 C with simulation on two normal-form designs. The sizing's own design has both PMOS devices at 2/8 um and R3 of 60 kOhm res_generic_nd, and relation (16) sets its R1. The design tcrs is the reference's core as its cells build it: M1 0.42/6.085 um, M2 8 fingers of 10/1 um, M3 8 and M4 2 fingers of 16/4 um, R1 of 154.5 kOhm and R3 of 186.2 kOhm in res_high_po at 27 C, each finger a device of its own because the kit bins its models by the width of a finger. Its R1 is the built one. Relation (16) works at 50 C, so it is compared with the built R1 at 50 C by the kit's equations, which is 156.34 kOhm. In the run of 2026-12-25 of ``sizing/main.tcl reference``, relation (16) gave 156.20 kOhm at the core's current, 0.09 % below the built R1. The check judges 0.8 and 1.25 times R1 against the 20 % limit and prints 0.6 and 1.6 times R1 beside them. In the CI run of 2026-12-25 on commit 95503b4, the EKV law was used for both designs. The square law missed the drop on R3 at 27 C by 31.9 % and 86.3 %, and the EKV law was within 0.1 %. I_t of the tcrs core alone at 27 C was 10.0975 uA, equal to the reference's temperature testbench at tt.

.. list-table:: Slope check, sizing's own design (R1 of 260.7 kOhm at first order, M1 0.42/3.04 um)
   :header-rows: 1

   * - R1
     - I_t (uA)
     - Model (nA/K)
     - Simulation (nA/K)
     - Apart
     - Nearest the triode edge at 27 C (V)
   * - 0.6 x
     - 18.446
     - -0.357
     - -0.138
     - 158.6 %, reported only
     - M2 0.06
   * - 0.8 x
     - 12.950
     - 2.098
     - 2.044
     - 2.7 %
     - M3 0.60
   * - 1.0 x
     - 9.835
     - -0.112
     - -0.140
     - compensated point, reported only
     - M3 0.95
   * - 1.25 x
     - 7.496
     - -1.385
     - -1.398
     - 0.9 %
     - M4 1.21
   * - 1.6 x
     - 5.574
     - -2.071
     - -2.075
     - 0.2 %, reported only
     - M4 1.18

.. list-table:: Slope check, design tcrs as built (R1 of 154.5 kOhm, M1 0.42/6.085 um)
   :header-rows: 1

   * - R1
     - I_t (uA)
     - Model (nA/K)
     - Simulation (nA/K)
     - Apart
   * - 0.6 x
     - 17.329
     - 1.979
     - 1.955
     - 1.2 %, reported only
   * - 0.8 x
     - 12.754
     - 0.554
     - 0.547
     - 1.3 %
   * - 1.0 x
     - 10.106
     - 0.023
     - 0.022
     - as built, reported only
   * - 1.25 x
     - 8.041
     - -0.234
     - -0.231
     - 1.4 %
   * - 1.6 x
     - 6.277
     - -0.337
     - -0.331
     - 1.9 %, reported only

All four judged points agree within the 20 % that the slope check allows. At 0.6 times R1 the sizing's own design carries 18.4 uA, M2 is 0.06 V from its triode edge at 27 C, and the model no longer holds there. The slope of tcrs is small at every factor (about 30 to 115 ppm/K away from the built R1), so its agreement rests on the EKV fits following the core's own bias over temperature. Two trial runs of the same check on 2026-12-25, on the plan's starting point (M3 128/4 um as one device, R3 184.1 kOhm) with the code of commit f08bcab changed as stated and the default ngspice tolerances, show why. With the gates held at their 50 C voltage and a source window of 50 mV either side, the starting point was 59 % and 627 % apart at 0.8 and 1.25 times R1, because near weak inversion a fixed gate voltage moves M3 far from its own inversion level. With the bias following the core and the 50 mV window, it was 15.0 % and 25.9 % apart.

The sizing runs ngspice with reltol 1e-7, abstol 1e-15 and vntol 1e-9. At the default tolerances I_t of the starting point stepped by about 3e-5 of its value between neighbouring temperatures of a 1 K sweep, as large as its slope over 1 K.

The fitted coefficients of that run were k_VTn = -2.06e-3 /K and k_mu_n = -4.83e-3 /K for M1 of the sizing's own design, fitted over V_GS 1.49 to 1.69 V at V_DS 2.98 V, and k_R = 5.34e-4 /K for res_high_po and 1.41e-3 /K for res_generic_nd, within 0.2 % of their cards. res_xhigh_po gave -7.0e-6 /K against -2.47e-3 /K on its card.
