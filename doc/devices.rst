Reference devices
=================

The revised reference takes two devices that the first design did not use. M2 becomes a native NMOS, sky130_fd_pr__nfet_05v0_nvt, whose V_GS near zero takes about 0.8 V off the node A stack. About 70 % of R1 becomes res_generic_nd__hv, whose curvature has the opposite sign to that of res_high_po and cancels most of what R1 gave the first design. This page gives the figures of both devices on which the reference depends, measured on their extracted cells.

.. list-table:: Cells
   :header-rows: 1
   :widths: 15 20 45

   * - Cell
     - Generator
     - Size
   * - tcrs_m2_nvt
     - device_row
     - native, 8 fingers of 10/1 um, one dummy at each end
   * - tcrs_r1_ndhv
     - resistor_array
     - res_generic_nd__hv 0.42 um, 13 segments of 102.25 squares, with a dummy segment at each end
   * - native_row3
     - device_row
     - native, 3 fingers of 1/0.9 um, two dummies at each end (tests)
   * - res_ndhv_4x20
     - resistor_array
     - res_generic_nd__hv 1 um, 4 segments of 20 squares (tests)

Both new cells are signed off in ``signoff/primitives.toml`` with the other primitives. abut_tcrs_m2_nvt places the native rows beside M1's row, M3 and M4 and a start-up diode, and abut_tcrs_r1_ndhv places the diffusion arrays beside the res_high_po arrays of R1 and R3 and beside the native row.

Native follower
---------------

The native device has a threshold near zero. At 9 uA its V_GS lies between 0.27 and 0.43 V over the three corners and 0 to 100 C, with its source 1.7 V above the body, where M2's source sits on node B. With its gate on its source it still conducts. With the source 1.7 V above the body, the body effect holds that current under 0.2 nA at 27 C and to 2.7 to 12.7 nA at 100 C. With the source on the body the row carries from 0.1 uA up to more than its working current. A dummy with its gate on the source, as in the other rows of the library, would therefore be a live device wherever its strips sit on different nets. Every dummy of a native row has its gate on the body instead, strapped up to the guard ring, and both of its strips on one net. With the gate on the body and the source 1.7 V above it, the row draws under 0.04 pA at 0 and 27 C and about 2 pA at 100 C.

The testbench (benches/characterise/native.sp) holds the drain 2 V above the source, near V_DS of M2 in the reference at 5 V, and finds V_GS at 9 uA on a sweep of the gate in 1 mV steps. It sets gmin to 1e-15 S, because the default 1e-12 S across the junctions alone would draw about 30 pA.

HV diffusion resistor
---------------------

The body of res_generic_nd__hv has a sheet resistance of 114 ohm with tc1 = 1.405e-3 /K and tc2 = 4.233e-7 /K^2 on its card. The curvature of a resistor's log, -ln R'' = tc1^2 - 2 tc2 at its reference, is then +1.13 ppm/K^2, where res_high_po gives 0.264e-6 - 2.44e-6, which is -2.18 ppm/K^2. The reference's I_t carries -ln R1'' in full, so a diffusion R1 turns the largest part of the first design's curvature around.

The diffusion testbench (benches/characterise/diffusion.sp) puts 1 V across tcrs_r1_ndhv and across the first design's tcrs_r1 and sweeps the temperature from 0 to 100 C in 1 K steps. benches/resistor_tc.tcl fits a parabola to each sweep and gives tc1 and tc2 about 27 C and -ln R'' at 50 C, where the reference is compensated. The diffusion array reads +1.086 ppm/K^2 at every corner, against -2.05 ppm/K^2 for res_high_po.

One figure is checked against the card by hand. ngspice takes 27 C as the reference of the diffusion card (doc/resistors.rst), so at 27 C and tt one segment is 114 * 42.945 / (0.42 + 0.017) = 11203.0 ohm, and 13 segments give 145.64 kOhm, which is what the extracted array reads. The fitted tc1 equals the card's 1405 ppm/K to four digits, and the fitted tc2 reads 0.4 % under the card's 0.4233 ppm/K^2. With the card's coefficients about 27 C, -ln R'' at 50 C is (1.4245e-3 / 1.03254)^2 - 8.466e-7 / 1.03254 = 1.083 ppm/K^2, 0.3 % under the fit.

The kit's corners move the sheet of the diffusion resistors with the resistor corner and their width with the transistor corner. Both sheets rise together at ss (high resistors) and fall together at ff (low resistors), but for a 0.42 um diffusion body the width nearly cancels the sheet. The array moves by -0.3 % at ss and +0.3 % at ff, where res_high_po moves by +12 % and -13 %. The diffusion part of the revised R1 therefore stays near its typical value while its res_high_po part and R3 follow the corner, which the spread of the revised reference must be taken from.

Figures
-------

.. device tables start

Written by ``make doc-devices`` from the runs of ``make characterise-devices`` at commit 3c80084 on 2026-12-25.

.. list-table:: tcrs_m2_nvt, extracted, V_DS = 2 V
   :header-rows: 1
   :widths: 8 8 14 14 16 14

   * - Corner
     - T (C)
     - V_GS at 9 uA, V_SB = 1.7 V (V)
     - I_D at V_GS = 0, V_SB = 1.7 V (nA)
     - I_D at V_GS = 0, V_SB = 0 (nA)
     - I_D, gate on the body, V_SB = 1.7 V (pA)
   * - tt
     - 0
     - 0.404
     - 0.00649
     - 227
     - 0.0300
   * - tt
     - 27
     - 0.376
     - 0.0636
     - 736
     - 0.0364
   * - tt
     - 100
     - 0.297
     - 5.87
     - 7053
     - 1.83
   * - ss
     - 0
     - 0.433
     - 0.00231
     - 97.0
     - 0.0300
   * - ss
     - 27
     - 0.404
     - 0.0246
     - 347
     - 0.0364
   * - ss
     - 100
     - 0.326
     - 2.73
     - 3937
     - 1.83
   * - ff
     - 0
     - 0.376
     - 0.0185
     - 525
     - 0.0300
   * - ff
     - 27
     - 0.347
     - 0.166
     - 1546
     - 0.0364
   * - ff
     - 100
     - 0.268
     - 12.7
     - 12594
     - 1.83

.. list-table:: R1 arrays, extracted, 0 to 100 C in 1 K steps
   :header-rows: 1
   :widths: 8 14 10 10 10 10 10 14

   * - Corner
     - Array
     - R, 0 C (kOhm)
     - R, 27 C (kOhm)
     - R, 100 C (kOhm)
     - tc1 at 27 C (ppm/K)
     - tc2 at 27 C (ppm/K^2)
     - -ln R'' at 50 C (ppm/K^2)
   * - tt
     - tcrs_r1_ndhv
     - 140.16
     - 145.64
     - 160.90
     - 1405.0
     - 0.422
     - 1.086
   * - tt
     - tcrs_r1
     - 152.58
     - 154.50
     - 161.01
     - 491.3
     - 1.183
     - -2.047
   * - ss
     - tcrs_r1_ndhv
     - 139.78
     - 145.25
     - 160.47
     - 1405.0
     - 0.422
     - 1.086
   * - ss
     - tcrs_r1
     - 170.93
     - 173.07
     - 180.38
     - 491.5
     - 1.183
     - -2.048
   * - ff
     - tcrs_r1_ndhv
     - 140.62
     - 146.12
     - 161.44
     - 1405.0
     - 0.422
     - 1.086
   * - ff
     - tcrs_r1
     - 132.26
     - 133.91
     - 139.56
     - 490.9
     - 1.182
     - -2.046

.. device tables end
