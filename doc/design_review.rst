Design review
=============

The plan of the slabias library and its blocks was examined before design work by three examiners with no part in it. Concrete cases of headroom, range, start-up, budgets and corners were worked by reading, hand calculation and short ngspice runs on stand-in circuits, and the plan was then fixed. A later second examination of the fixed plan, by reading only and with nothing simulated, added three cases. The revised reference plan and the bias cell plan were each examined again in the same way, by one examiner working by hand calculation, and each examination added three more cases. The first reference as built was then examined by simulation of its netlist at every corner, which added five cases, and the plan of its revision for curvature by reading and by runs of the candidate netlist, which added three.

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
     - The start-up bench adds a held-off transient (5 V from t = 0, ``.ic`` of node A at ``vn`` and of node C at ``vp``, solved as an operating point without ``uic``) whose settle time counts from the end of the ramp, and settle_us is the larger of the two. Node A and the PMOS gate are labelled in the top cell. settle_us is always printed, as 50 when I_t at 50 us is below 6 uA, with it_final_ua beside it. The fault is tried on the clean design first.
     - ``tcrs:spec:startup`` catches the start-up fault at every corner. The start-up bench test with the start-up device removed from the schematic prints settle_us = 50.
     - Built on the schematic. benches/startup.sp runs both transients in one deck, and benches/tcrs.tcl prints settle_us, as 50 when either run ends below 6 uA (tests/waveform.test). tests/startup.test removes the start-up stack from the schematic netlist and the held-off run stays off at tt, 27 C and at tt and ss, 0 C, and at tt and ss, 0 C also with node C split into two pieces joined by 50 Ohm. Under ``uic`` the split loop starts without its stack, which is why the bench runs without it. settle_us is 50 when node A or node C at t = 0 lies more than 10 mV from its ``.ic`` value or the log shows ngspice's transient operating point, and a netlist with a capacitor-only node prints 50. The start-up fault needs the layout and is not built yet.
   * - Two cascaded simple mirrors in the bias cell add V_DS errors of the same sign (internal PMOS branch +4.3 %, sink +5.2 % at tt), and 12 of 15 corner and temperature points exceed 5 %. Longer channels give 5.5 to 5.9 % at L = 10, and wide PMOS devices give 7.9 %.
     - High
     - The outputs and the internal branch are cascoded, or the V_SD of the internal branch is held at that of the diode. Each stage is budgeted at most 2 %.
     - ``bias:spec:output_accuracy`` at every corner, 0, 27 and 100 C.
     - Not built yet.
   * - The headroom table left out the node A branch and the body effect of M2, whose source on R1 raises its V_T by about 0.4 V. A stand-in reference had its knee near 3.2 V, and the chain at 4.0 V gave vp = 2.84 V and I_t 22 % low. Cold corners add about 0.1 V per V_GS, and with res_high_po as R1 V_GS1 rises to about 1.7 V and node A to about 3.1 V.
     - Medium
     - The headroom table includes node A, and M2 may sit in an isolated p-well tied to node B. The chain is specified at 4.5 and 5.0 V. The reference alone keeps its line row from 4.0 to 5.0 V at every corner and temperature.
     - ``tcrs:spec:line_regulation`` at every corner, 0 and 100 C. ``bias:spec:output_accuracy`` at 4.5 V. The crossings run at 4.0 V.
     - The reference is built as a schematic, and ``tcrs:spec:line_regulation`` holds it at every corner and at 0, 27 and 100 C (worst values in "Total-current reference", section Figures at every corner). M2 is drawn wide (8 fingers of 10/1 um) in place of an isolated p-well, and the least voltage across the cell is at most 3.18 V (doc/tcrs.rst). The revised reference replaces M2 by a native device and is at most 3.17 V. The bias cell and the crossings run are not built yet.
   * - The five locked corners pair slow transistors with high resistance and fast with low, so the resistor shift cancels. The spread is 27 % there and 43 to 58 % when passives move against the transistors. The 5 V NMOS V_GS extremes fall at sf and fs (1.156 and 1.337 V at 2.6 uA), not at ss and ff.
     - High
     - Four crossing corners (ss_low_r, fs_low_r, ff_high_r, sf_high_r) are added to every configuration, and the start-up and line rows bind there. The crossing spread is a second goal at the same 40 % and stands in the pending list as unmet until the trimmed R1 of the next release.
     - ``tcrs:goals:spread_pct`` and ``tcrs:goals:spread_crossings_pct`` in every CI run.
     - Measured on the schematic in every CI run. The goals take the figures after extraction, so both stand in the pending list until the layout is drawn. On the schematic the five-corner spread is 23.7 % and the nine-corner spread 58.4 %.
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
     - Measured on a clean clone of commit d20d338 pinned to two cores (run of 2026-12-25): .ci/run, which runs ``make test`` with two jobs, took 12 min 50 s with the primitives, the sizing and the reference's schematic sign-off. The layout of the reference and the bias cell are not built yet.
   * - The load bench lifted ``vn``, which is also the substrate tie, so body effect and the substrate terms of the resistors did not move. This condition cannot occur on a die with a grounded substrate.
     - Low
     - The load bench sweeps a source between a fixed 5 V supply and ``vp``, with ``vn`` at ground.
     - ``tcrs:spec:load_regulation`` (stretch row).
     - Built. benches/load.sp lowers ``vp`` through a source from the fixed supply, with ``vn`` at ground. The schematic's worst value at each corner is in "Total-current reference", section Figures at every corner.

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
     - Not built yet. The rows stand in the pending list (``bias:spec:output_accuracy``, ``release:block:tcrs``, ``release:block:bias``). The reference alone is started at 3.3 V across the cell, below the 3.40 to 3.56 V it sees while off in the chain: tests/startup.test holds its held-off run at 3.3 V and 0 C, with 200 fF on node A, node C and the stack's middle node, to 10 us at every corner.
   * - A res_xhigh_po in the start-up circuit adds a temperature drift to I_t that ngspice cannot show. 12.5 MOhm from ``vp`` draws 0.4 uA at 5 V, and on silicon its -2470 ppm/K moves this current by about 25 % from 0 to 100 C (0.1 uA, or 1 % of I_t), while ngspice applies about -2 ppm/K. A reference simulated at 1.2 % variation can reach 2.2 % on silicon.
     - Medium
     - No res_xhigh_po is placed in a start-up path that conducts once the loop has started. Such a path uses a long-channel MOS device or res_high_po.
     - ``tcrs:spec:temp_variation`` at tt, ss and ff, with the start-up circuit of the reference netlist checked against this rule.
     - Built. The start-up stack is two NMOS diodes with no resistor, and checks/no_xhigh.tcl fails the build's netlist if a res_xhigh_po sits anywhere under tcrs (``make checks``, tests/no_xhigh.test with planted netlists).
   * - Start-up is not tested with the bias cell in series, where the reference sees over 1 V less. At VDD 4.5 V with the loop off the reference sees about 3.4 to 3.7 V. The start-up bench always takes ``vp`` to 5 V, and the outputs bench is DC only, where the solver can return the started state of a two-state loop. A start-up branch that needs 4 V across the cell passes at 5 V while all eight outputs stay dead in the real chain.
     - High
     - The outputs bench adds a held-off transient of the series chain at each condition of the accuracy row. It prints a failing error_max_pct when I_t does not reach its DC started value.
     - ``bias:spec:output_accuracy`` at 4.5 and 5.0 V, 0, 27 and 100 C, every corner.
     - Not built yet. The rows stand in the pending list (``bias:spec:output_accuracy``, ``release:block:tcrs``, ``release:block:bias``). The reference alone is started at 3.3 V across the cell, below the 3.40 to 3.56 V it sees while off in the chain: tests/startup.test holds its held-off run at 3.3 V and 0 C, with 200 fF on node A, node C and the stack's middle node, to 10 us at every corner.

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
     - tests/mirror.test (the law's choice, the 5 % limit, a constructed core that neither law fits, and the EKV law on an ideal core). The slope check of ``sizing/main.tcl reference`` on the reference's own design.
     - Built. The slope check now takes the reference's devices and resistors from its cells' dicts (design tcrs). The square law misses its drop on R3 by 86 % and the EKV law gives it within 0.1 %, and the check agrees within 1.3 % and 1.4 % at 0.8 and 1.25 R1 (figures in the sizing study's report).
   * - The study's plain-mirror baseline shorted R3. A normal-form design with sigma = 4 then has m = 0.25 and asks M1 for four times I_2 (about 36 uA at V_GS1 1.40 V), and the loop can balance only near 9 V, so the baseline curve is set by headroom.
     - Medium
     - The baseline has no R2 or R3 and its PMOS ratio set to the case's m, with R1 solved again at k_m = 0. Every case and its baseline report their least voltage.
     - tests/study.test (least voltage and the plain design). The study's table, with the least voltage of each case and its baseline.
     - Built. The least voltage stands in for a check of each device's saturation, which is not made.
   * - The chain's headroom was sized at 100 C, but a PMOS input diode near threshold follows abs(V_Tp), which rises on cooling, so the chain needs 4.5 to 4.6 V at 0 C against the 4.4 V budget.
     - Medium
     - The budget holds at 0, 27 and 100 C at every corner, and the reference aims at a least voltage of at most 3.3 V.
     - ``bias:spec:output_accuracy`` at 4.5 V and 0 C, and the crossings run.
     - The reference meets its part: the line testbench prints its least voltage, at most 3.17 V at every corner and at 0, 27 and 100 C for the revised reference (doc/tcrs.rst). The bias cell and the crossings run are not built yet.

Cases of the review of the bias cell plan
-----------------------------------------

The bias cell and the reference's start-up were planned from schematic runs of the chain. One examiner with no part in that plan read it and worked its cases by hand calculation.

.. list-table:: Cases of the review of the bias cell plan
   :header-rows: 1
   :widths: 30 8 28 22 12

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - The copy that feeds the ``vbn`` diode was among the PMOS devices cascoded on ``vbp``. With both loops off, ``vbp`` sits a leakage-level V_SG below the supply, so every path from the supply passes a cascode that carries pA. A start-up that pulls ``iref`` down turns on the mirror devices but not their cascodes, and the chain escapes only through the bias loop's gain at leakage current (about 3 ms for 1 pF at 10 pA). Under ``uic`` the held-off run starts ``vbp`` at 0 V, where the cascodes are fully on, so the testbench would not see it.
     - High
     - The copy that feeds ``vbn`` has no cascode. ``vbp`` and ``vbn`` are labelled, the chain's held-off run sets ``vbp`` to the supply and ``vbn`` to ground, and the chain's 10 us ramp runs once per corner at 0 C.
     - ``bias:spec:output_accuracy`` with the held-off chain transient at every corner. The crossings run.
     - Not built yet.
   * - error_max_pct as the larger of the mirror error and the series current's drop hides errors of the same sign. Outputs 2.8 % below the series current and a series current 2.8 % below the reference alone give 5.5 % in use, while the figure reads 2.8 % and the 5 % row passes. Both parts are worst together, at low supply and cold.
     - Medium
     - The figure is the worst abs(I_k / I_alone - 1) x 100 over the outputs, and both parts are printed under their own names.
     - Post-script tests: (+3 %, +3 %) gives 6.09 % and (+3 %, -3 %) gives 0.09 %, each in both orders.
     - Not built yet.
   * - The start-up current was derived from a pulse that started the loop within 300 us, but the start-up row leaves the held-off loop 10 us. Scaled inversely with current, tens of nA settle in about 30 us, so settle_us would be about 40 us against 20.
     - Medium
     - The start-up is sized on the held-off run at 0 C and every corner: the least current that settles within 10 us, doubled, turning off by 10:1 to 100:1, with its residual recorded at 3.2, 4.0 and 5.0 V.
     - ``tcrs:spec:startup`` at every corner and at 0, 27 and 100 C.
     - Built on the schematic, sized with 3.3 V across the cell and 200 fF on node A, node C and k1. The least stack that settles within 10 us at every corner carries 42.4 nA at tt, and the drawn stack 86.9 nA. Once started it carries at most 0.072 nA at 3.2, 4.0 and 5.0 V and 100 C (``make characterise-startup``, doc/tcrs.rst), and ``tcrs:spec:startup`` holds the schematic to at most 11.48 us (ss, 0 C).

The examiner found no fault with an output shorted to either rail or left open, because each output is limited by its own cascode stack and nothing feeds back into ``iref``. An isolated p-well for M2 was estimated at about 200 um2 plus keep-out. The reference does not use one (doc/tcrs.rst).

Cases of the review of the first reference as built
---------------------------------------------------

The first reference (schematic, commit 1d83355) was examined against the chain and the coming extraction by one examiner with no part in it, by simulation of the built netlist at every corner, and its sizing claims by a second simulation. A study of its curvature followed from one case, and the reference was then revised.

.. list-table:: Cases of the review of the first reference as built
   :header-rows: 1
   :widths: 30 8 28 22 12

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - In the chain at 4.5 V with a 40/4 input diode, the held-off reference sits at 3.40 to 3.56 V, not 3.8 V, because the start-up's own current flows through the input. At 0 C the held-off loop took 12.30 us at ss, 12.02 us at ss_low_r, 10.56 us at fs and 10.39 us at fs_low_r, which the start-up row counts as 22.3 us at ss.
     - High
     - The start-up is sized on the held-off run at 3.3 V across the cell, 0 C, every corner, with node capacitance. The chain gets its own start-up row (``bias:spec:chain_startup``, 20 us).
     - The reference's held-off run at 3.3 V with 200 fF per inner node at every corner and 0 C. ``bias:spec:chain_startup``.
     - Built for the reference. The sweep of ``make characterise-startup`` gives the least stack that settles within 10 us as diodes of 0.42/160 um, and the drawn diodes of 0.42/80 um carry twice its current. tests/startup.test holds that run to 10 us at every corner, and the drawn stack settles within 6.01 us (fs). ``bias:spec:chain_startup`` stands in signoff/pending until the bias cell is built.
   * - Node capacitance slows the held-off start. 50, 100 and 200 fF on nodes a, b, c, s3 and k1 gave 13.2, 15.5 and 22.2 us at ss, 0 C in the chain. Node A and the stack's middle node dominate, and diodes of 0.42/5 um with 200 fF still took 11.8 us.
     - High
     - The sizing run adds 200 fF from node A, node C and each inner node of the start-up to ``vn`` until extraction gives its own figures. The layout keeps node A and the stack small.
     - The same run on the extracted netlist.
     - The stand-in capacitors are in tests/startup.test. The run on the extracted netlist needs the layout and is not built yet.
   * - The chain's budget fails at ss_low_r. The least voltage of 3.115 V plus the 1.353 V of a 40/4 input is 4.468 V at 0 C and 4.423 V at 100 C, against 4.4 V.
     - Medium
     - The bias cell's input is a low-drop (regulated) mirror input, or the reference's node C stack is lowered. The budget is recorded at every corner and at 0, 27 and 100 C.
     - The bias cell's headroom record. ``bias:spec:output_accuracy`` at 4.5 V and 0 C.
     - The revised reference's least voltage is recorded at every corner and at 0, 27 and 100 C ("Total-current reference", section Headroom). At ss_low_r and 0 C it is 3.10 V, which with a 40/4 diode still gives 4.45 V, so the bias cell needs a low-drop input. The bias cell is not built yet.
   * - With rc extraction node C comes out in pieces, and under ``uic`` the ``.ic`` reaches only the main piece. With node C split by 50 Ohm and the start-up removed, the gate piece started at 0 V and the loop came up in 1.2 to 1.9 us at every corner at 0 C, so the start-up fault would pass. ``uic`` also started k1, s3 and b at 0 V, a state that no circuit reaches.
     - High
     - The held-off run keeps its ``.ic`` and drops ``uic``, so every piece of a net is held and the other nodes start from their held values.
     - A test on a netlist with node C split in two pieces and the stack removed (settle_us = 50), and the same with the stack (starts).
     - Built on the schematic. In tests/startup.test the split reference without its stack stays off at tt and ss, 0 C, and with it settles 0.73 us (tt) and 0.84 us (ss) after t = 0. The same split netlist under ``uic`` starts without its stack within 0.30 us, and the case is kept as the reason for the change.
   * - The manual claimed compensation to second order, but I_t at tt is a parabola with its vertex at 51 C and -2.94 ppm/K^2, and no R3 of 29 to 159 squares moved it out of -2.4 to -3.5 ppm/K^2. R1 of res_high_po carries about 70 % of it.
     - Medium
     - The first design is called first-order compensated. The revised design puts about 70 % of R1 in res_generic_nd__hv, makes M2 native and widens the upper mirror.
     - ``tcrs:spec:temp_variation_typical`` (stretch) on the revised design.
     - Built on the schematic. The revised reference varies by 0.155 % at tt and meets the stretch row, with a curvature of -1.22 ppm/K^2 (``signoff run signoff/tcrs.toml``, commit 347f105).

Cases of the review of the reference revised for curvature
----------------------------------------------------------

The reference was revised a second time (diffusion R1, native M2, wider upper mirror, start-up sized for the chain, held-off run without ``uic``). One examiner with no part in it read the requirements and the whole plan and ran the candidate netlist.

.. list-table:: Cases of the review of the reference revised for curvature
   :header-rows: 1
   :widths: 30 8 28 22 12

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - The plan said that the reference with a native M2 stays off without its start-up. With the stack removed and node A forced to 0 V at 3.3 V and 0 C, the cell drives 134 to 442 nA into node A at eight corners, and that current has one zero only, at the started point. The loop stays off in the held-off run only because node C, released from the supply, pulls node A about 0.1 V below ground. It then starts by itself in 16 to 45 us at 27 C and in 4.3 to 7.5 us at 100 C, so at 100 C the start-up row passes with no start-up at all.
     - High
     - The manual states what the design does. The start-up stays for the cold corners, where the held-off run without it stays off beyond 50 us. The start-up-opened fault is judged at every point of its row, and where the extracted design starts by itself at every point it is listed with this reason and the cut shown in LVS. The native M2 is kept, because a design is not weakened so that a fault can be seen.
     - A DC probe of node A with the stack removed at every corner and at 0, 27 and 100 C that counts the zeros of its current. The held-off run without the stack at every point.
     - Built on the schematic. ``make characterise-startup`` finds exactly one zero of the current into node A at every corner, at 0, 27 and 100 C and at 3.3 and 5.0 V, with 133 to 857 nA into node A at 0 V. Without its stack and with 200 fF on node A and node C, the loop stays off at every corner at 3.3 V and 0 C, and starts by itself within 4.4 to 8.9 us at 100 C ("Total-current reference", section Start-up). tests/startup_probes.test holds the probe's reductions and checks the zero's place and the current at 0 V by a second simulation. The start-up-opened fault needs the layout and is not built yet.
   * - Without ``uic`` a failed operating point drops the ``.ic`` without an error. With the stack removed but a stand-in capacitor left on its middle node, ngspice met a singular matrix, fell back to its transient operating point without the holds and started with node A at 2.00 V and I_t at 9.93 uA. The settle time was 0.00 us in all 27 runs, so the figure passed whatever the start-up did.
     - Medium
     - The start-up testbench measures node A and node C at t = 0 and prints the failing settle_us unless both lie within 10 mV of their ``.ic`` values, and it fails on the fallback in its log. Stand-in capacitors go only on nodes with a DC path.
     - A case netlist with a capacitor-only node, which must print settle_us = 50.
     - Built. The capacitor-only netlist of tests/startup.test prints settle_us = 50, with node A at 2.006 V and node C at 3.830 V at t = 0 and the fallback in its log. tests/waveform.test covers the t = 0 check and the log's fallback, cut, garbled and repeated forms. tests/startup.test refuses a stand-in capacitor on a node with no DC path.
   * - The kit's resistor corners move the diffusion and poly sheets together, so no locked corner moves R1's 70 % of diffusion against R3's poly. One corner apart, the variation was 0.370 and 0.526 % at tt, 1.333 % at ss (0.17 % inside the 1.5 % row) and 1.116 % at ff, and I_t moved by -1.8 and +3.5 % at tt.
     - Low
     - The manual says that the figures assume the sheets track. R3 may take R1's mix of types. The crossings run adds the four mixed-sheet points.
     - ``make crossings`` with the variation at the mixed-sheet points.
     - Built on the schematic. The 1.5 % row holds at every mixed point, at most 1.313 % (ss, diffusion sheet high, poly sheet low), and I_t moves by +3.5 and -1.8 % at tt ("Total-current reference", section Sheets that move apart). R3 with R1's mix needed 3.39 V and reached 1.889 % at a mixed point, so R3 stays res_high_po. tests/crossings.test holds the table's reduction and checks one point by hand and by a second simulation.

Notes without a row
-------------------

The quick simulation of a first-order compensated lower mirror in the plan (0.3 %) was an artefact of the missing temperature coefficient of res_xhigh_po in the first finding, and is removed.

Supplying a corrected res_xhigh_po model through ``[spice] include`` was rejected, because the kit models are never replaced.

The review of the revised reference plan also noted that a held-off run under ``uic`` may start ``vp`` at 0 V, so that the supply's step reaches node A through the drain-to-well capacitance of M3 and starts the loop without the start-up circuit. benches/startup.sp sets ``vp`` and the held-off supply to the supply in its ``.ic``, and tests/startup.test shows that the loop then stays off without its start-up stack.
