# slabias

slabias is a Tcl library of Magic layout primitives for the 5 V analog devices of SKY130: nfet_g5v0d10v5 and pfet_g5v0d10v5 mirrors, device rows that also take the native nfet_05v0_nvt, and res_xhigh_po, res_high_po, res_generic_nd and res_generic_nd__hv resistor arrays. Each cell is described by a parameter dict under cells/, drawn by the package from Magic's abstract layers and written out as a SPICE subcircuit from the same dict, so that LVS compares two descriptions made apart. The library is to be proved by a total-current Wilson-Widlar reference at 5 V with start-up (tcrs) and by a bias distribution cell. The reference is drawn as an xschem schematic of the primitives and described in doc/tcrs.rst. Its layout and the bias cell are not built yet.

## Set-up

`PDK_ROOT` must name the folder that holds the sky130A kit, and `PYTHON_EXE` a Python that has the klayout module, which the ring check uses. make stops at once with a message when the kit is missing.

```
make               # draws every cell into build/mag and writes its netlist into build/spice,
                   # and netlists the block schematics under xschem/ into build/spice
make test          # unit tests, own checks, sizing and signoff run on every configuration
make study         # the full sizing study, its cases in parallel (make -j)
make mc            # the reference's temperature testbench at tt over 300 mismatch samples
make characterise  # the reference's operating point, start-up currents and resistor curvatures for doc/tcrs.rst
make doc-tcrs      # the corner table of doc/tcrs.rst from the last make signoff
make characterise-devices  # the native row and the diffusion R1 on their extracted cells at tt, ss, ff
make doc-devices   # the tables of doc/devices.rst from the last make characterise-devices
make characterise-startup  # the start-up's sizing run over stack lengths, its started-state current, the zero probe and the held-off run without the stack
make characterise-stack STACK_VARIANT=NAME  # the sign-off rows and start-up figures of a copy with another stack
make attempts      # candidates toward 0.1 % from benches/characterise/attempts/, solved and run through the rows (make attempts-nodes, attempts-unsolved)
make crossings     # the reference's temperature testbench with the diffusion and poly sheets from different kit corner files
make design-rows DESIGN_NETLIST=build/designs/NAME.spice  # the specification's rows and the least voltage on a candidate netlist
```

`make -j2 test` takes about 16 minutes on two cores, as .ci/run took (15 min 53 s, 1087 passed, 0 failed) on a clean clone of commit 55efb93 pinned to two cores with an empty HOME. The package loads with `package require slabias` in Magic and in tclsh once tcl/ is on `auto_path`. Every run writes under build/, which is never committed.

| Variable | Read by | Meaning |
|---|---|---|
| `PDK_ROOT` | Makefile, Magic (through the kit's magicrc), sizing/, tests | folder that holds sky130A |
| `PYTHON_EXE` | Makefile (`ring`), tests/ring.test | Python with the klayout module |
| `HOME` | xschem | holds the writable `.xschem` folder that xschem needs (.ci/run sets an empty HOME to build/home) |
| `SLABIAS_CELL` | layout/build_cell.tcl | the cell to build |
| `SLABIAS_DICT` | layout/build_cell.tcl | a dict file to build in place of cells/NAME.dict (tests) |
| `SLABIAS_BUILD` | layout/build_cell.tcl | a build folder in place of build/ (tests) |
| `SLABIAS_CELLS` | checks/cell_views.tcl | the cells whose extraction or GDS is written |
| `SLABIAS_MAG` | checks/cell_views.tcl | the folder of the cells' .mag files |
| `SLABIAS_EXT` | checks/cell_views.tcl | the folder for extractions |
| `SLABIAS_GDS` | checks/cell_views.tcl | the folder for GDS files |
| `SLABIAS_SYMBOLS` | tests/cases/xschem/xschemrc | the folder of symbols that tests/symbol.test gives xschem |
| `SIGNOFF_DIR`, `SIGNOFF_TEMP` | benches/error_pct.tcl, benches/tcrs.tcl, benches/resistor_tc.tcl (`SIGNOFF_DIR` only) | set by signoff: the bench's folder and temperature, which benches/error_pct.tcl takes only as a decimal from -40 to 125 C |

## Tools

| Tool | Used for |
|---|---|
| Magic | drawing, GDS, extraction |
| Netgen | LVS, run by signoff |
| ngspice | benches |
| xschem | symbols and schematics |
| KLayout | layout checks in Python |
| OpenVAF | the Verilog-A model |
| tclsh with tcltest | the package, its tests and checks |
| signoff | the project's sign-off |

The kit is sky130A under `$PDK_ROOT`.

## Cells

| Generator | Cells | Ports |
|---|---|---|
| mirror_pair | nmos_pair, pmos_pair | d1 d2 g s b |
| mirror_ratio | nmos_ratio4, pmos_ratio4 | din dout g s b |
| mirror_split | tcrs_m34 | din dout g sin sout b |
| device_row | tcrs_m1, tcrs_m2, tcrs_su, tcrs_m2_nvt, native_row3 | d g s b |
| resistor_array | res_xhigh_4x10, res_high_4x10, res_nd_4x20, res_ndhv_4x20, res_high_r1, tcrs_r1, tcrs_r1_ndhv, tcrs_r3 | p n b |
| guard_ring | ring_p_small, ring_p_large, ring_n_small, ring_n_large | b (P+) or w (N+) |
| tap_strip | taps_p_short, taps_p_long, taps_n_short, taps_n_long | b or w |
| abutment | abut_nmos_pair, abut_pmos_pair, abut_nmos_ratio4, abut_pmos_ratio4, abut_res_xhigh, abut_res_high, abut_res_nd, abut_res_r1, abut_tcrs_m1, abut_tcrs_m2, abut_tcrs_su, abut_tcrs_m34, abut_tcrs_r1, abut_tcrs_r3, abut_tcrs_m2_nvt, abut_tcrs_r1_ndhv | each child's ports |

A mirror pair places its two devices in one row as ABBA repeated, with a dummy finger at each end whose gate, drain and source are tied to the source. A ratio mirror spreads its input units symmetrically among m times as many output units, so both devices share one centroid.

A split mirror is a ratio mirror whose input and output keep their own sources, sin and sout. Its input units sit together in the middle of the row, with half of the output units on each side to keep one centroid, and the output must therefore have an even number of units. An off finger with its gate on the body stands between the input and each group of output units, so that no strip is shared by the two sources, and the netlist holds both off fingers as drawn. The dummies at the ends are tied to sout.

A device row draws a single device as a row of parallel fingers with its dummies at each end. An even count puts sources at both ends, as in a mirror. An odd count, one included, ends on a drain. The dummy beside that drain is then an off device whose gate and outer strip are on the source, or on the body for a pfet, and the netlist holds it as drawn. Any further dummy at that end is shorted on the same net.

With `series N` a device row draws one finger as N gates in series under one gate bus, with the drain at one end and the source at the other. The strips between the gates (j1, j2 and on) are contacted on local interconnect and joined to nothing else, and the netlist holds the N devices in series before the dummies. The kit's 5 V NMOS models stop at L = 20 um, so a longer device is drawn this way. series is refused below 1, beside more than one finger and on the mirror generators.

A native device (`device native`, sky130_fd_pr__nfet_05v0_nvt) conducts with its gate on its source, so a native row gives every dummy its gate on the body, strapped up to the guard ring, and both strips of each dummy on one net: the source at the source end, and at the drain end the net of the last finger. Only device_row draws the native device, and its W must be at least 0.42 um and its L at least 0.9 um, the kit's least values. doc/devices.rst gives the figures of the native row and of the res_generic_nd__hv array on which the revised reference depends.

A resistor array is a serpentine of equal segments with a dummy segment at each end, and its nominal value comes from the kit's model equations (doc/resistors.rst). res_high_r1 is sized like R1 of the reference, about 230 kOhm. Every device cell sits inside its own closed guard ring, and its ports are labelled on metal in the top cell. The abutment cells place pairs of primitives edge to edge, as drawn and mirrored, to check that they can sit side by side.

The tcrs cells are the devices of the total-current reference. M1 (tcrs_m1), the native M2 (tcrs_m2_nvt, 8 fingers of 10/1 um) and one start-up diode (tcrs_su, four 0.42/20 um gates in series, 0.42/80 um in all) are device rows. M4 (din) with M3 (dout) is a split mirror (tcrs_m34). R1 is two resistor arrays in series, the poly part tcrs_r1_po above the diffusion part tcrs_r1_ndhv (13 segments of 102.25 squares of res_generic_nd__hv at 0.42 um, about 145.6 kOhm), and R3 is tcrs_r3. tcrs_m2 (an nfet row) and tcrs_r1 (all res_high_po) are the first design's M2 and R1, kept as library cells. native_row3 and res_ndhv_4x20 are small cells of the new kinds for the tests.

A mirror's dict names its matched devices by their drains (`matched {d1 d2}`). A dict holds the generator's keys, each once, and nothing else. Lengths are in micrometres on the 5 nm grid. A MOS W is at least 0.42 um and L at least 0.5 um (0.9 um for a native device), a resistor takes the widths of its type, and the ring's tap width is at least 0.29 um. A dict that breaks any of these is refused with the cell and the key named. make then shows the refusal, and the cell's log under build/log holds the Tcl stack. No view of the cell is written.

### Procedures that touch the disk

The generators, the netlist and symbol writers and the checks' judges work on dicts and return text, so that tests can call them without files. The cells and build folders are passed in by the caller (the Makefile, layout/build_cell.tcl, checks/*.tcl and benches/error_pct.tcl), and only these procedures read or write files:

| Procedure | Reads | Writes |
|---|---|---|
| `slabias::read_text` | one file, refusing a missing file or a folder in its place | |
| `slabias::read_dict` | one dict file | |
| `slabias::cell_params` | a cell's dict, and an abutment's children, in the folder given | |
| `slabias::build_cell` | the dicts, and the children's layouts for an abutment | the cell's mag, spice and xschem views under the build folder given |
| `slabias::read_ext` | one extraction | |
| `slabias::check_extractions` | the dicts and extractions in the folders given | |

## Layout checks

Three properties of the layout are checked by the project's own checks, because extraction cannot see them, and a fourth check reads the reference's netlist. All run in `make test` (`make checks`) and print one line per cell.

| Check | Cells | Rule |
|---|---|---|
| checks/centroid.tcl | every mirror, the cells whose dict names `matched` drains | The fingers of each matched device, grouped by the drain net in Magic's extraction, have centroids within 5 nm of each other. |
| checks/ring.py | every cell but the tap strips | The tap diffusion strapped by local interconnect forms closed loops, each with contacts. Every gate and resistor body lies inside a loop and keeps the kit's spacing from every tap: 0.48 um for a poly resistor body (poly.9) and 0.27 um for a gate or diffusion body (diff/tap.3). |
| checks/one_net.tcl | guard rings and tap strips | The cell extracts to exactly one net, named by its port, with no device. |
| checks/no_xhigh.tcl | the reference's netlist | No instance under the subcircuit tcrs, at any depth, is a res_xhigh_po. |

ngspice applies no temperature coefficient to the body of res_xhigh_po, so a reference that held one would drift on silicon by an amount that no simulation shows. checks/no_xhigh.tcl removes ngspice's comments and follows every instance from the subcircuit tcrs down. It fails on a res_xhigh_po, on a subcircuit that is neither defined in the netlist nor a subcircuit of the kit, on an element whose model is not one of the kit's, on a line that it cannot read or an .include in the netlist, and on a missing netlist, subcircuit or kit. The kit's devices are the top-level .subckt and .model names that the tt section of libs.tech/combined/sky130.lib.spice brings in under PDK_ROOT.

A resistor array is one device with no matched partner, so the centroid check has nothing to compare in it. The centroid check takes each gate from the lower left corner that Magic gives, with its length along x as every generator here draws it.

The ring check reads the GDS that Magic writes, through KLayout's Python module. It names the box of each device outside every loop or too near a tap. A device drawn into its ring is caught even though Magic erases the tap under it, because it then touches the tap. A device drawn across its ring opens the loop, and is named once its own poly or diffusion has been taken in to close the loop again. Three patches under tests/cases/ring_moves move a resistor dummy into and across its ring, and tests/ring.test runs the check on the cells that Magic builds from them. checks/cell_views.tcl writes the extractions and GDS files that the checks read into build/checks/.

Each check has a planted fault in signoff/primitives.toml, a patch under tests/faults/ that signoff applies to a copy of the project:

| Fault | Check | Patch |
|---|---|---|
| finger_off_centroid | centroid | trades the first input unit of the NMOS pair with its neighbour, which LVS cannot see |
| ring_segment_deleted | ring | leaves out one side of every guard ring |
| tap_strip_split | one_net | draws a tap strip as two pieces, each with its own well, so that taps_n_short extracts to two nets |

## Symbols

Every primitive cell gets an xschem symbol in build/xschem/, written from its dict with one pin for each port in the order of the subcircuit's ports. A device row is drawn as a transistor, with its gate on the left and its body on the right. A mirror is a box with its drains at one edge, its sources at the other, its gate on the left and its body on the right. An n-channel cell has its drains at the top, and a p-channel cell is drawn the other way up. A resistor array has p at the top, n at the bottom and b on the right.

## Reference

The total-current reference is a two-terminal cell with ports `vp` and `vn`, whose supply current is the reference current. xschem/tcrs.sch draws it from the primitive cells' symbols, with the upper mirror and R3 at the top, M2, M1 and R1 below them and the start-up stack beside them, joined by wires. make netlists it with xschem/xschemrc as the subcircuit tcrs and appends the subcircuits of the primitives that it places, which gives build/spice/tcrs.spice. A primitive's symbol that is missing is drawn again with its cell. xschem writes a comment in place of an instance whose symbol it cannot find, so make refuses a netlist that holds one (`error: tcrs places xm2 as symbol tcrs_mm2, which xschem cannot find`) and writes no build/spice/tcrs.spice. The inner nets `a` (node A), `b` (node B), `c` (node C), `m` (the middle of R1), `s3` and `k1` are labelled and keep their names, so that a testbench can hold the loop off with `.ic`. The circuit, its operating point, headroom and start-up, and its figures at every corner are in doc/tcrs.rst.

| Testbench | Analysis | Figures |
|---|---|---|
| benches/temp.sp | I_t from 0 to 100 C at 5 V | it27_ua, it_var_pct, it_max_ua, it_min_ua |
| benches/line.sp | I_t against the voltage across the cell, 2 to 5 V | line_ppm_v (4.0 to 5.0 V), low_supply_pct (3.6 V), vmin_v |
| benches/load.sp | a source between a fixed 5 V supply and `vp`, 0 to 1.5 V | load_ppm_v |
| benches/startup.sp | a 10 us ramp, and the supply at 5 V from t = 0 with the loop held off | settle_us, settle_ramp_us, settle_held_us, it_final_ua, held_a0_v, held_c0_v, held_fallback |

Each testbench writes its waveform with `wrdata` into the run folder (BENCH.dat), and benches/tcrs.tcl reads it with slabias::read_waveform and reduces it with the procedures of benches/tcrs_figures.tcl. A missing, empty or garbled waveform makes the post script exit with an error. A percentage or ppm figure whose reference current is not positive is printed as 1e6, which fails its row. vmin_v is the lowest voltage above which I_t stays within 1 % of its 5.0 V value, and it is the sweep's start when the current never leaves that band. A settle time is the last time that I_t lies outside 1 % of its value at 50 us. settle_us is the larger of the ramp's settle time and 10 us plus the held-off run's, and it is 50 when either run ends below 6 uA, because the loop has then not started. The held-off run holds node A at 0 V and node C and `vp` at the supply with `.ic` and no `uic`, so that the transient starts from an operating point solved with those nodes held, and after rc extraction the hold reaches the other pieces of a net through their resistors. When that operating point fails, ngspice falls back to its transient operating point and drops the holds without an error. settle_us is therefore also 50 when node A or node C lies more than 10 mV from its `.ic` value at t = 0 (held_a0_v, held_c0_v, node C against SIGNOFF_VDD), or when the run's log shows the transient operating point or an operating point skipped by `uic` (held_fallback = 1). A log that is missing, cut off or garbled, or that holds two transients, fails the post script. Stand-in capacitors go only on nodes with a DC path, because a node on a capacitor alone makes that operating point singular.

`make doc-tcrs` writes the corner table of doc/tcrs.rst with benches/corner_table.tcl, which refuses values that lack any corner, condition or sample that the limits give a row.

`make characterise-devices` runs benches/characterise/native.sp and benches/characterise/diffusion.sp with `signoff sim` on the extracted tcrs_m2_nvt, tcrs_r1_ndhv and tcrs_r1 at tt, ss and ff, and `make doc-devices` writes their tables into doc/devices.rst with benches/device_table.tcl, which refuses a run that lacks a figure or gives one twice or garbled. benches/resistor_tc.tcl, the post script of the diffusion testbench, fits R(T) from 0 to 100 C with the least-squares parabola of benches/curvature.tcl and prints each array's value at 0, 27 and 100 C, tc1 and tc2 about 27 C and -ln R'' at 50 C.

`make characterise` also runs benches/characterise/resistor_types.sp on benches/characterise/resistors.toml, which sweeps one segment of each of the kit's resistor types and the reference's R1 and R3 from 0 to 100 C at tt, and benches/resistor_tc.tcl gives each one's tc1, tc2 and -ln R'' at 50 C for doc/tcrs.rst.

`make crossings` runs benches/temp.sp on benches/characterise/crossings.toml at tt, ss and ff with `sw_rdn`, the only sheet that res_generic_nd__hv reads, taken from the kit's parameters_res_high.spice or parameters_res_low.spice and the poly sheets from the other file, beside the plain points. benches/characterise/segments.sp simulates one segment of each type at every point, and benches/characterise/crossings.tcl fails a point whose segment does not follow its sheet, then writes the table and holds the mixed points to the 1.5 % row. A candidate netlist is the reference's with the subcircuits of a folder under benches/characterise/ (for example mixed_r3/, R3 with R1's mix of types) put in by benches/characterise/candidate.tcl, and benches/characterise/solve.tcl solves a candidate's R1 and R3 for the vertex at 50 C and 10 uA at tt. `make design-rows` runs the temperature, line, load and start-up testbenches of benches/characterise/designs.toml on a candidate, and benches/characterise/least_voltage.tcl tabulates its least voltage against 3.3 V. `make crossings CROSSINGS_NETLIST=build/designs/NAME.spice CROSSINGS=build/crossings_NAME` runs the sheets on a candidate.

`make characterise-startup` writes copies of the reference's schematic netlist with benches/characterise/netlists.tcl: with each start-up diode lengthened from 20 to 200 um and 200 fF from node A, node C and k1 to `vn` (loaded_lLENGTH), with the stack removed and 200 fF on node A and node C (bare), and with the core without its stack as a cell whose node A is a port (probe). It runs the held-off testbench benches/characterise/held_off.sp at 3.3 V and 0 C over the lengths, benches/characterise/startup_current.sp at 3.2, 4.0 and 5.0 V and 100 C, the zero probe benches/characterise/zero_probe.sp (node A of the core forced from -0.2 V to 0.1 V past its started value, the zeros of the current into node A counted by sign change) and the held-off run of the bare copy at 3.3 and 5.0 V and 0, 27 and 100 C, all at every corner. benches/characterise/probes.tcl reduces each run, refusing one whose node A or node C left its hold at t = 0 or whose log shows the fallback, and benches/characterise/startup_tables.tcl writes the four tables and the sizing pick (the least stack that settles within 10 us at every corner, and the least with twice its current at every corner) to build/characterise/startup/tables.rst. It takes about 14 minutes on two cores and is not part of `make test`.

An attempt file under benches/characterise/attempts/ names instances to short or place and cell keys to change. benches/characterise/attempts/attempt.tcl writes the candidate netlist from the adopted cells and solves R1 for 10 uA at 27 C and R3 for zero slope at 50 C at tt, and `make attempts` runs each candidate through the specification's rows and writes build/attempts/table.rst with benches/characterise/attempts/table.tcl, which fails unless the solver's I_t and variation agree with signoff's run at tt.

`tclsh benches/curvature.tcl TEMP.DAT` fits a parabola by least squares to a waveform of the temperature testbench. It prints the vertex (vertex_c), the second derivative over I_t at 27 C (curvature_ppm_k2), the span of the parabola over the sweep (parabola_span_pct) and the span of the waveform itself (variation_pct). No row holds these figures, and doc/tcrs.rst quotes them.

## Sign-off

`signoff run signoff/primitives.toml` judges the primitives: DRC, LVS, extraction, the planted faults and the specification's rows, with benches/mirrors.sp and benches/resistors.sp simulated on the extracted netlists at every corner. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is listed in signoff/pending with its reason. The specification's limits are locked in signoff/*.limits.toml and are not edited here.

`signoff run signoff/tcrs.toml` judges the reference. Its layout is not drawn yet, so each row holds the schematic (item ROW/schematic) and its layout item stands in signoff/pending. The four testbenches run at the nine corners, the line and start-up testbenches at 0, 27 and 100 C, and the temperature testbench also over 40 mismatch samples at tt. Its planted fault, r2_resized, resizes R3 (the specification's "R2 resized", because in the normal Widlar form the resistor in the output device's source is R3) from 65.5 to 45 squares a segment, and `spec:temp_variation` fails on it.

signoff refuses an analog cell that holds no device, so the guard rings and tap strips are not listed on their own. They are judged inside the abutment cells, which place every one of them (a test in tests/ring_nets.test keeps it so), and checks/one_net.tcl checks that each alone is one net named by its port.

## Sizing

sizing/ sizes the total-current reference in ngspice, after the second variant of "Performances of CMOS Thermal-Compensation Total-Current References" (sections 2 and 4). `tclsh sizing/main.tcl reference FOLDER` fits the temperature coefficients of each resistor type, then takes two designs in turn. The sizing's own design (both PMOS devices 2/8 um, R3 of res_generic_nd) has R1 set by relation (16) and M1's length set for 10 uA. The design tcrs is the core of the reference as its cells build it: M1 from tcrs_m1, the native M2 from tcrs_m2_nvt, M4 and M3 from the split mirror tcrs_m34 (M3 with m times the fingers of M4), R1 from tcrs_r1_po in series with tcrs_r1_ndhv, and R3 from tcrs_r3, each array with its type, width and segment count. Each resistor takes its nominal value by the kit's equations at 27 C, heads included. A chain of several parts is fitted part by part on one segment of each, and its k_R and k_RR follow from the parts by the series sum (k_R is the value-weighted mean of the parts' k, and k_RR is the weighted mean of k_RR + k_R^2 less the square of the chain's k_R). Every finger is a separate device in the netlist, because the kit's models are binned by the width of a finger, and the start-up stack is left out. For each design the sizing fits M1, M3 and M4 at their own bias, writes the core as FOLDER/NAME/core.spice, and compares the model's dI_t/dT at 50 C with simulation at 0.8 and 1.25 times R1 (within 20 %), printing 0.6 and 1.6 times R1 beside them. For tcrs, R1 at factor 1.0 is the built R1, and relation (16)'s R1 at the core's I_t is printed beside it, together with I_t of the core alone at 27 C for comparison with the reference's temperature testbench. The residual of relation (17) and the k_ItIt that it gives are printed beside the simulated curvature of I_t, the second derivative over I_t of one parabola fitted over 0 to 100 C (-1.25 against -1.22 ppm/K^2 for tcrs in `tclsh sizing/main.tcl reference build/sizing/reference` on commit 6e01df7). Both are reported only, because the built R1 is not exactly that of relation (16). `make study` runs the 18 cases of resistor types and Widlar forms, and the res_xhigh_po cases again with the card's coefficients, and writes its table into doc/sizing_study.rst between the markers there. `make test` runs the reference and one case of the study (case 5), which passes only when it has a design whose variation is below that of its plain mirror.

The top mirror is described by one of two laws, and the sizing prints which one it uses. The square law gives the paper's relations (9) and (10) for the normal form and their total-current counterparts for the reverse form. The all-region (EKV) law takes a specific current and a pinch-off voltage of M3 and M4, fitted with the source swept at the bias each device has in the core at every temperature, and its k_m and k_mm come from numerical derivatives. The law used is the one closer to the drop on R3 or R2 of the solved core at 27 C, and a design where neither is within 5 % is refused.

Each ngspice run has its own folder, one thread and tightened tolerances, and its results are read from the files that `wrdata` writes. A missing, empty or garbled result stops the script.

## Tests

tests/all.tcl runs every tests/*.test file and counts every case. tests/startup.test removes the start-up stack (the instances xsu1 and xsu2) from build/spice/tcrs.spice and runs `signoff sim` on tests/cases/startup/startup.toml, to show that the held-off loop then stays off at tt, 27 C and at tt and ss, 0 C. The 27 C case holds only on the schematic without node capacitance: with 200 fF on node A and node C the loop without its stack starts by itself at tt, 27 C within 36 us (doc/tcrs.rst, section Start-up). It also splits node C into two pieces joined by 50 Ohm (the PMOS gates on `c__1`), as rc extraction leaves a net, and shows the split loop off without the stack at tt and ss, 0 C, and started with it. Under `uic` the split loop starts without its stack, and that case is kept as the reason the bench runs without `uic`. A netlist with the stack replaced by a capacitor on its middle node must print settle_us = 50. With the stack kept, it runs the start-up's sizing run, the held-off loop at every corner with 3.3 V across the cell at 0 C and 200 fF from node A, node C and the stack's middle node `k1` to `vn`, and holds each to 10 us. A stand-in capacitor on a node that no element of tcrs names is refused, because that node would have no DC path. tests/block.test runs make on a copy of the project to show that a missing symbol is drawn again and that a misspelt one (tests/cases/block/misspelt_symbol.patch) stops the reference's netlist. A failing case named in tests/misses is printed as a listed miss and does not fail the run. Inputs written for the tests are in tests/cases/.
