Design review
=============

The plan of the slabias library and its blocks was examined before design work by three examiners with no part in it. Concrete cases of headroom, range, start-up, budgets and corners were worked by reading, hand calculation and short ngspice runs on stand-in circuits, and the plan was then fixed. A later second examination of the fixed plan, by reading only and with nothing simulated, added three cases.

Findings
--------

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 30 8 30 22 10

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - ngspice 45 applies no tc1 or tc2 to the voltage-dependent body of res_xhigh_po. 70 squares at 1.41 um read 145.837 kOhm at 0 C and 145.822 kOhm at 100 C (about -1 ppm/K), while the model card gives -2470 ppm/K. A lower mirror with that R1 simulated 1.3 % over 0 to 100 C and moved 33 to 35 % with the card's coefficients, so the temperature row would pass in simulation and fail on silicon, and the fit would return k_R near zero.
     - High
     - R1, R2 and R3 are res_high_po or res_generic_nd, and res_xhigh_po is used only where its temperature coefficient does not matter. The fit compares every k_R with the model card and fails on disagreement, and reports res_xhigh_po as a kit and simulator defect. The study gives the res_xhigh_po cases as simulated and, as analysis only, with the card's coefficients. Kit models are not patched.
     - The fit's unit test (k_R of res_high_po and res_generic_nd within 5 % of the card, res_xhigh_po flagged), and the study report with both res_xhigh_po columns.
     - Built. ``make test`` runs the fit (``sizing/main.tcl reference``), which holds res_high_po and res_generic_nd within 5 % of their cards and reports res_xhigh_po as the defect (about -7 ppm/K simulated at 50 C against -2475 ppm/K on its card). ``make study`` runs every res_xhigh_po case twice, as simulated and with the card's coefficients. tests/resistor.test shows the same defect on one segment, 0.49 % over the card's value at 27 C and equal to it at 25 C.
   * - With a 10 us ramp the loop starts from displacement current and leakage alone (settle 7.9 us at tt with no start-up circuit), so a cut start-up device passes the start-up row. A loop that stays dead ends near 11 pA, where the 1 % band lies inside solver noise, and a failed measure voids the run.
     - High
     - The start-up bench adds a held-off transient (5 V from t = 0, ``.ic`` of node A at ``vn`` and of the PMOS gate at ``vp``, ``uic``) whose settle time counts from the end of the ramp, and settle_us is the larger of the two. Node A and the PMOS gate are labelled in the top cell. settle_us is always printed, as 50 when I_t at 50 us is below 6 uA, with it_final_ua beside it. The fault is tried on the clean design first.
     - ``tcrs:spec:startup`` catches the start-up fault at every corner. The start-up bench test with the start-up device removed from the schematic prints settle_us = 50.
     - Not built yet.
   * - Two cascaded simple mirrors in the bias cell add V_DS errors of the same sign (internal PMOS branch +4.3 %, sink +5.2 % at tt), and 12 of 15 corner and temperature points exceed 5 %. Longer channels give 5.5 to 5.9 % at L = 10, and wide PMOS devices give 7.9 %.
     - High
     - The outputs and the internal branch are cascoded, or the V_SD of the internal branch is held at that of the diode. Each stage is budgeted at most 2 %.
     - ``bias:spec:output_accuracy`` at every corner, 0, 27 and 100 C.
     - Not built yet.
   * - The headroom table left out the node A branch and the body effect of M2, whose source on R1 raises its V_T by about 0.4 V. A stand-in reference had its knee near 3.2 V, and the chain at 4.0 V gave vp = 2.84 V and I_t 22 % low. Cold corners add about 0.1 V per V_GS, and with res_high_po as R1 V_GS1 rises to about 1.7 V and node A to about 3.1 V.
     - Medium
     - The headroom table includes node A, and M2 may sit in an isolated p-well tied to node B. The chain is specified at 4.5 and 5.0 V. The reference alone keeps its line row from 4.0 to 5.0 V at every corner and temperature.
     - ``tcrs:spec:line_regulation`` at every corner, 0 and 100 C. ``bias:spec:output_accuracy`` at 4.5 V. The crossings run at 4.0 V.
     - Not built yet.
   * - The five locked corners pair slow transistors with high resistance and fast with low, so the resistor shift cancels. The spread is 27 % there and 43 to 58 % when passives move against the transistors. The 5 V NMOS V_GS extremes fall at sf and fs (1.156 and 1.337 V at 2.6 uA), not at ss and ff.
     - High
     - Four crossing corners (ss_low_r, fs_low_r, ff_high_r, sf_high_r) are added to every configuration, and the start-up and line rows bind there. The crossing spread is a second goal at the same 40 % and stands in the pending list as unmet until the trimmed R1 of the next release.
     - ``tcrs:goals:spread_pct`` and ``tcrs:goals:spread_crossings_pct`` in every CI run.
     - Not built yet.
   * - Squares times sheet resistance misses the width and length corrections of the kit and the heads of every segment. Seven 10-square segments at 1.41 um read 146.1 kOhm in res_xhigh_po (+4.4 %) and 24.68 kOhm in res_high_po (+8.5 %), and the error reaches 16 % at 0.69 um, so the 2 % resistor row fails.
     - Medium
     - The nominal value is computed segment by segment from the kit's equations, written once in the package.
     - A unit test of the formula against one ngspice run of one segment per type, within 0.5 %. ``primitives:spec:resistor_value``.
     - Built. tests/resistor.test compares one segment of each type with ngspice, and ``primitives:spec:resistor_value`` measures the four arrays after extraction.
   * - k_VTn and k_mu_n fitted on a long device move the zero of the slope formula by 15 mV, so at 0.8 R1 the predicted slope is 30 % high (100 % with a strong-inversion fit) and the 20 % agreement fails. Fitted on the 0.5/2 device of M1 at its own current, the errors were +7 % and -1 %.
     - Medium
     - The coefficients of M1 are fitted on its drawn W/L at its own drain current and drain voltage, over a stated V_GS window.
     - The slope test at 0.8 and 1.25 R1 in ``make test``.
     - Built. M1 is fitted at the bias of the solved core, over V_GS 0.1 V either side of its own, and the coefficients are taken from the sweep points within 20 C of 50 C. In a run of ``sizing/main.tcl reference`` with a parabola over five sweep points from 0 to 100 C instead, k_I of M1 came out about 6e-5 /K off and the 0.8 R1 point 27 % off. The figures of the last run are in the sizing study's report.
   * - The CI estimate assumed eight cores. Sign-off time is mostly independent DRC, LVS, extraction and fault copies, so on two cores it comes to about 85 minutes against the 60-minute limit.
     - Medium
     - ``make test`` pinned to two cores must end within 50 minutes. The start-up transient is 50 us, resistance extraction is used only where a row needs it, and each fault rebuilds only its own cell.
     - ``make test`` pinned to two cores (``taskset -c 0,1``), with its time given in each closing note.
     - Measured for the primitives and the sizing only, on a clean clone pinned to two cores (runs of 2026-12-25): 341 s for ``make test`` and 202 s for .ci/run, which runs it with two jobs. The blocks are not built yet.
   * - The load bench lifted ``vn``, which is also the substrate tie, so body effect and the substrate terms of the resistors did not move. This condition cannot occur on a die with a grounded substrate.
     - Low
     - The load bench sweeps a source between a fixed 5 V supply and ``vp``, with ``vn`` at ground.
     - ``tcrs:spec:load_regulation`` (stretch row).
     - Not built yet.

Cases of the second examination
-------------------------------

Each case sets a rule that the part must follow when it is built.

.. list-table:: Cases of the second examination
   :header-rows: 1
   :widths: 30 8 28 22 12

   * - Failing case
     - Severity
     - Rule for the part
     - Test that will cover it
     - Status
   * - The output accuracy row passes when the series chain runs out of headroom and I_t collapses. With M2 not isolated and an ordinary bias diode the stack needs 4.9 V at tt, and 5.2 V cold (0.1 V more on each of three V_GS). At 0 C and 5.0 V the reference drops out and I_t falls (for example from 10 to 7 uA), but the mirrors still copy it, so error_max_pct, taken against the total current in the chain, stays under 5 %. No bias row holds the absolute current.
     - High
     - The outputs bench also runs the reference alone at 5 V at the same corner and temperature. It prints error_max_pct as the larger of the mirror error and the deviation of the series current from that run.
     - ``bias:spec:output_accuracy`` at 4.5 and 5.0 V, 0, 27 and 100 C, every corner.
     - Not built yet. The rows stand in the pending list (``bias:spec:output_accuracy``, ``release:block:tcrs``, ``release:block:bias``).
   * - A res_xhigh_po in the start-up circuit adds a temperature drift to I_t that ngspice cannot show. 12.5 MOhm from ``vp`` draws 0.4 uA at 5 V, and on silicon its -2470 ppm/K moves this current by about 25 % from 0 to 100 C (0.1 uA, or 1 % of I_t), while ngspice applies about -2 ppm/K. A reference simulated at 1.2 % variation can reach 2.2 % on silicon.
     - Medium
     - No res_xhigh_po is placed in a start-up path that conducts once the loop has started. Such a path uses a long-channel MOS device or res_high_po.
     - ``tcrs:spec:temp_variation`` at tt, ss and ff, with the start-up circuit of the reference netlist checked against this rule.
     - Not built yet. The rows stand in the pending list (``tcrs:spec:temp_variation``, ``release:block:tcrs``).
   * - Start-up is not tested with the bias cell in series, where the reference sees over 1 V less. At VDD 4.5 V with the loop off the reference sees about 3.4 to 3.7 V. The start-up bench always takes ``vp`` to 5 V, and the outputs bench is DC only, where the solver can return the started state of a two-state loop. A start-up branch that needs 4 V across the cell passes at 5 V while all eight outputs stay dead in the real chain.
     - High
     - The outputs bench adds a held-off transient of the series chain at each condition of the accuracy row. It prints a failing error_max_pct when I_t does not reach its DC started value.
     - ``bias:spec:output_accuracy`` at 4.5 and 5.0 V, 0, 27 and 100 C, every corner.
     - Not built yet. The rows stand in the pending list (``bias:spec:output_accuracy``, ``release:block:tcrs``, ``release:block:bias``).

Cases of the review of the revised reference plan
-------------------------------------------------

The reference's form, headroom and sizing were revised after schematic runs showed that the study's reverse-form design (case 15) regulates only from about 4.6 V. One examiner with no part in the revision read the revised plan and worked its cases by hand calculation.

.. list-table:: Cases of the review of the revised reference plan
   :header-rows: 1
   :widths: 30 8 28 22 12

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - The slope model took k_m from the weak-inversion Widlar form because M3 runs near weak inversion. At the starting point I_1 R3 = 1.07 uA x 184.1 kOhm = 0.197 V, while n U_T ln(sigma m) = 0.121 V for n = 1.35. M3 sits near an inversion coefficient of 0.5 and M4 near 16, so neither pure form holds, and their k_m (-2160 and -1680 ppm/K) differ by enough to move k_It by about 140 ppm/K against a slope of about 130 ppm/K at 0.8 R1.
     - High
     - k_m and k_mm also come from an all-region (EKV) law of the mirror fitted on M3 and M4 at their own bias. The law in use must give the drop on R3 at 27 C within 5 %, and the slopes are also printed at 0.6 and 1.6 R1.
     - tests/mirror.test (the law's choice, the 5 % limit, a constructed core that neither law fits, and the EKV law on an ideal core). The slope check of ``sizing/main.tcl reference`` on the starting point.
     - Built. The square law misses the starting point's drop by 88 % and the EKV law gives it within 0.1 %. The slope check on the starting point then agrees within 3.7 % and 0.2 % at 0.8 and 1.25 R1 (figures in the sizing study's report).
   * - The study's plain-mirror baseline shorted R3. A normal-form design with sigma = 4 then has m = 0.25 and asks M1 for four times I_2 (about 36 uA at V_GS1 1.40 V), and the loop can balance only near 9 V, so the baseline curve is set by headroom.
     - Medium
     - The baseline has no R2 or R3 and its PMOS ratio set to the case's m, with R1 solved again at k_m = 0. Every case and its baseline report their least voltage.
     - tests/study.test (least voltage and the plain design). The study's table, with the least voltage of each case and its baseline.
     - Built. The least voltage stands in for a check of each device's saturation, which is not made.
   * - The chain's headroom was sized at 100 C, but a PMOS input diode near threshold follows abs(V_Tp), which rises on cooling, so the chain needs 4.5 to 4.6 V at 0 C against the 4.4 V budget.
     - Medium
     - The budget holds at 0, 27 and 100 C at every corner, and the reference aims at a least voltage of at most 3.3 V.
     - ``bias:spec:output_accuracy`` at 4.5 V and 0 C, and the crossings run.
     - Not built yet.

Notes without a row
-------------------

The quick simulation of a first-order compensated lower mirror in the plan (0.3 %) was an artefact of the missing temperature coefficient of res_xhigh_po in the first finding, and is removed.

Supplying a corrected res_xhigh_po model through ``[spice] include`` was rejected, because the kit models are never replaced.
