Sizing study
============

The reference is the second variant of the total-current source in "Performances of CMOS Thermal-Compensation Total-Current References" (sections 2 and 4): a modified Wilson lower mirror (M1, M2, R1) under a Widlar PMOS upper mirror, with R3 in the source of the output device (normal form) or R2 in the source of the diode (reverse form). The study sizes it for every pair of resistor types in both forms, as the paper does in its Table 1.

Method
------

Each case starts from the same devices: M1 0.42 um wide, M2 10/2 um, and the PMOS mirror at 2/8 um for both devices in the normal form, or 2/8 um (M3) and 8/8 um (M4) in the reverse form. The resistor segments are 1.41 um wide for res_xhigh_po, 0.69 um for res_high_po and 1.0 um for res_generic_nd. Every run is at the typical corner and 5 V.

1. R1 is set by relation (16) and the length of M1 so that I_t is 10 uA, iterated against the simulated core until both settle within 1 %. k_VTn and k_mu_n of M1 and k_mu_p of M3 and M4 are fitted at their own bias in the solved core, and k_R of each chain on one of its own segments. k_m comes from relation (9) for R3 and from relation (2) for R2.
2. R3 or R2 is searched for the least variation of I_t from 0 to 100 C (max - min over I_t at 27 C), by three log scans of nine values each, every candidate with R1 set again by relation (16) at its own m. M1 is not resized during the search, so I_t drifts from 10 uA.
3. The variation without R3 or R2 (a plain mirror, R1 again by relation (16)) is the reference of the verdict. A case reaches second-order compensation when its best curve has a maximum and a minimum inside the range and its variation is at most a third of the plain mirror's.
4. Cases with res_xhigh_po run once as ngspice simulates them (about -7 ppm/K) and once with the card's coefficients applied to an equal pair of plain resistors (marked "card"), as an analysis only.

A case has no design where relation (16) asks for more than the devices allow: a V_GS1 under the threshold of M1, or an M1 longer than the 20 um that the model covers.

Results
-------

The table below was made by ``make -j8 -k study`` at commit 6d45044.

.. list-table:: Cases of the study (I_t over 0 to 100 C at tt)
   :header-rows: 1

   * - Case
     - Form
     - R1
     - R2 or R3
     - R1 (kOhm)
     - R2 or R3 (kOhm)
     - m
     - I_t at 27 C (uA)
     - Variation (%)
     - Without R2 or R3 (%)
     - Verdict
   * - 1
     - normal
     - xhigh_po
     - R3 xhigh_po
     - 192.2
     - 44.75
     - 1.42
     - 9.92
     - 0.216
     - 3.218
     - first order only
   * - 2
     - normal
     - xhigh_po
     - R3 high_po
     - 204.0
     - 33.55
     - 1.32
     - 9.95
     - 0.210
     - 1.790
     - first order only
   * - 3
     - normal
     - xhigh_po
     - R3 generic_nd
     - 190.3
     - 73.05
     - 1.71
     - 9.83
     - 0.197
     - 0.779
     - first order only
   * - 4
     - normal
     - high_po
     - R3 xhigh_po
     - 198.8
     - 119.23
     - 2.11
     - 9.66
     - 0.548
     - 4.378
     - first order only
   * - 5
     - normal
     - high_po
     - R3 high_po
     - 251.4
     - 46.06
     - 1.44
     - 9.87
     - 0.629
     - 2.574
     - first order only
   * - 6
     - normal
     - high_po
     - R3 generic_nd
     - 262.2
     - 59.70
     - 1.59
     - 9.82
     - 0.601
     - 0.807
     - first order only
   * - 7
     - normal
     - generic_nd
     - R3 xhigh_po
     - 312.0
     - 112.55
     - 2.04
     - 9.41
     - 0.410
     - 5.766
     - first order only
   * - 8
     - normal
     - generic_nd
     - R3 high_po
     - 326.5
     - 115.84
     - 2.07
     - 9.29
     - 1.481
     - 14.036
     - first order only
   * - 9
     - normal
     - generic_nd
     - R3 generic_nd
     - 336.8
     - 137.71
     - 2.29
     - 9.05
     - 3.838
     - 20.522
     - first order only
   * - 10
     - reverse
     - xhigh_po
     - R2 xhigh_po
     - 170.1
     - 1.78
     - 3.80
     - 10.49
     - 0.035
     - 0.240
     - first order only
   * - 11
     - reverse
     - xhigh_po
     - R2 high_po
     - 166.6
     - 0.76
     - 3.89
     - 10.11
     - 1.122
     - 1.082
     - first order only
   * - 12
     - reverse
     - xhigh_po
     - R2 generic_nd
     - 232.5
     - 47.09
     - 1.67
     - 9.91
     - 1.102
     - 3.049
     - first order only
   * - 13
     - reverse
     - high_po
     - R2 xhigh_po
     - 230.7
     - 3.58
     - 3.65
     - 10.76
     - 0.358
     - 0.788
     - first order only
   * - 14
     - reverse
     - high_po
     - R2 high_po
     - 220.8
     - 0.76
     - 3.91
     - 10.15
     - 1.371
     - 1.321
     - first order only
   * - 15
     - reverse
     - high_po
     - R2 generic_nd
     - 328.2
     - 61.52
     - 1.36
     - 11.22
     - 0.130
     - 3.972
     - second order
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
     - no design, relation (16) puts V_GS1 at 0.581 V, under the threshold of M1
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
     - no design, relation (16) puts V_GS1 at 0.621 V, under the threshold of M1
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
     - no design, relation (16) puts V_GS1 at 0.635 V, under the threshold of M1
   * - 4 (card)
     - normal
     - high_po
     - R3 xhigh_po (card)
     - 139.7
     - 267.20
     - 3.26
     - 9.61
     - 0.241
     - 9.963
     - first order only
   * - 7 (card)
     - normal
     - generic_nd
     - R3 xhigh_po (card)
     - 276.1
     - 63.25
     - 1.56
     - 9.55
     - 0.304
     - 14.395
     - first order only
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
     - no design, relation (16) puts V_GS1 at 0.700 V, under the threshold of M1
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
     - no design, relation (16) puts V_GS1 at 0.664 V, under the threshold of M1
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
     - no design, relation (16) puts V_GS1 at 0.654 V, under the threshold of M1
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
     - no design, M1 would need L over the 20.0 um that the kit's model covers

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

Only case 15 reaches second-order compensation: 0.130 % against 3.972 % without R2. The res_xhigh_po rows as simulated look good (0.035 % in case 10) only because ngspice applies no temperature coefficient to its body. With the card's coefficients, every case with res_xhigh_po as R1 has no design, because its negative coefficient pulls the drop on R1 under the threshold of M1, and the two cases with it as R3 stay at first order. R1 of res_generic_nd asks for a drop near three thresholds, so M1 runs out of length in the reverse form and the normal form compensates poorly (1.5 to 3.8 %).

Choice for the reference
------------------------

The reference will use R1 of res_high_po with R2 of res_generic_nd, in the reverse form (case 15). It is the only case that reaches second-order compensation, both resistors are types whose temperature coefficients ngspice applies (so the result holds on silicon), and R1 of res_high_po keeps the drop on R1 near 1.9 V (1.91 V in the trial run below), where res_generic_nd would ask for about three thresholds. The normal form with the same pair (case 6, 0.601 %) is the fallback.

Two points remain open for the reference. The slope check proves the model only for the normal form. In a trial run of ``sizing/main.tcl reference`` with the reverse form of case 15, the model was 191 % and 49 % off at 0.8 and 1.25 R1, and at 0.8 R1 M3 left saturation (V_SD 1.18 V against a V_SG of 2.45 V). Relation (2) also comes from a branch reference, whose I_1 is compensated itself, and carries no term for I_1 = I_t / (1 + m). The reverse design therefore needs a wider M3 for headroom, and its final R2 is set by simulation over the corners, not by relation (2). M1 must also be lengthened to bring I_t from 11.2 uA back to 10 uA.

Slope check
-----------

``make test`` runs ``sizing/main.tcl reference``, which sizes the normal form with R1 of res_high_po and R3 of res_generic_nd (60 kOhm) and compares the model's dI_t/dT at 50 C with simulation. In the run of 2026-12-25 at commit 6d45044:

.. list-table::
   :header-rows: 1

   * - R1
     - I_t (uA)
     - Model (nA/K)
     - Simulation (nA/K)
     - Apart
   * - 262.1 kOhm (first order)
     - 9.827
     - -0.147
     - -0.043
     - reported only
   * - 0.8 x
     - 12.944
     - 2.331
     - 2.175
     - 7.2 %
   * - 1.25 x
     - 7.488
     - -1.519
     - -1.327
     - 14.5 %

Both points agree within the 20 % that the slope check allows. The fitted coefficients of that run were k_VTn = -2.06e-3 /K and k_mu_n = -4.83e-3 /K for M1 (0.42/3.085 um, fitted over V_GS 1.50 to 1.70 V at V_DS 2.99 V), k_mu_p = -3.92e-3 /K and -3.78e-3 /K for M3 and M4, and k_R = 5.34e-4 /K for res_high_po and 1.41e-3 /K for res_generic_nd, within 0.2 % of their cards. res_xhigh_po gave -7.0e-6 /K against -2.47e-3 /K on its card.
