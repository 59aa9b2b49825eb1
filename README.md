# ranger-halve

Ranger-halve is a current-driven parametric 2:1 frequency divider for IHP SG13G2 and the Magic Tcl library of layout primitives that draws it. A 4.8 GHz pump drives a clock buffer and a switch-pair driver, whose current pumps a passive three-tank core around an inversion-mode MOS varactor. Above a threshold current the core oscillates at exactly 2.4 GHz, half the pump frequency, and a class-B stage takes that subharmonic to the output. Everything runs from 1.2 V thin-oxide devices. The design follows "Design and Analysis of an On-chip Current-driven CMOS Parametric Frequency Divider" (Yan et al.), section III.

The primitives are meant to be reused. If you build resonators or run phase-noise experiments, you can draw MOS devices, inverters, varactor arrays and shielded spirals of your own sizes from one geometry file each.

## What is built

The library is built in steps. This release holds the MOS, varactor, spiral and shield families, the spirals' lumped models, a density floorplan of the four spirals, the sizing code and the divider tile as a schematic with its benches. The straps, guard rings, capacitor and resistor cells, the trim controller and the tile's layout follow, and signoff/pending lists each part that is not built yet.

| cell | family | ports | what it is |
|---|---|---|---|
| nmos_8x2 | mos | D, G, S | sg13_lv_nmos, 8 fingers of 2 um by 0.13 um, a dummy at each end |
| pmos_8x4 | mos | D, G, S | sg13_lv_pmos, 8 fingers of 4 um by 0.13 um, a dummy at each end |
| inv_2x1 | inverter | A, Y, VDD, VSS | unit inverter of the clock buffer and the ring oscillator, 2 fingers of 1 um (N) and 2 um (P) |
| varactor_c3 | varactor | VARG, VVAR, VW, VSS | inversion-mode sg13_lv_pmos array of 5 rows of 30 fingers, 2 um by 0.5 um |
| spiral_l1 | spiral | LA, LB, VSS | L1 of Z1, near 2.65 nH: 265 um across, 12 um wide, 2.5 turns |
| spiral_l2 | spiral | LA, LB, VSS | L2 of Z2, near 0.954 nH: 175 um across, 18 um wide, 2.5 turns |
| spiral_l3 | spiral | LA, LB, VSS | L3 of Z3, near 2.59 nH: 260 um across, 12 um wide, 2.5 turns |
| spiral_lout | spiral | LA, LB, VSS | Lout of the output tank, near 1.1 nH: 200 um across, 20 um wide, 2.5 turns |
| pfd_floorplan | floorplan | VSS | the four spirals in 480 um quadrants with the project's fill, a finished area for density |

Every device group sits inside a closed tie ring, a substrate tie around NMOS and an n-well tie around PMOS, so that each cell is clean on its own. In nmos_8x2 and pmos_8x4 the port S joins the sources, the body, the tie ring and both dummies. In inv_2x1 the NMOS ring is on VSS and the PMOS ring on VDD. In varactor_c3 the gates form VARG, the sources and drains form VVAR, and the n-well tie ring is the port VW, so that you choose the well's bias. A substrate tie ring on VSS surrounds the well. The divider ties VW to VVAR. Every spiral lies over its own patterned ground shield, whose tie strip carries VSS. All ports are labelled on metal in the top cell.

## Tools

You need these tools on your PATH.

| tool | used for |
|---|---|
| Magic 8.3.613 or newer | drawing the cells, writing GDS and LEF, extraction |
| Netgen | LVS |
| KLayout with its Python module | the kit's DRC, the export step's GDS edits and fill, the project's layout rules |
| ngspice 45 with OSDI | the benches |
| Tcl 8.6 with tcltest | the library and its tests |
| GNU make | the build |
| IHP SG13G2 open PDK | under `$PDK_ROOT` (default /opt/pdk) |
| signoff | the project's sign-off |

The build sets `PDK=ihp-sg13g2` for every tool it runs, whatever your shell's PDK names. Magic always starts with the kit's ihp-sg13g2.magicrc. Python is the one that `PYTHON_EXE` names, or `python3`, and it must import `klayout.db`.

## Set-up

Run these two commands in a fresh clone.

    make
    make test

`make` draws every cell from its geometry file and writes build/mag, build/gds and build/lef, and computes each spiral's model into build/models. `make test` builds what it needs, runs the project's own tests (tcltest and Python unittest) and ends with one line such as "229 passed, 0 failed".

## Sign-off

`make signoff` runs `signoff run signoff/primitives.toml` and then `signoff run signoff/pfd.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and nothing is signed off. CI (.ci/run) installs what it uses, runs `make`, `make test`, `make budgets` and `make signoff`, prints signoff/pending and the time of each stage, and fails when any of them fails.

The committed LEF views under lef/, the inductor models under models/ and sizing/out/sizes.spice must equal the built ones. After a change to the drawing, run `make lef` and commit the result. After a change to a spiral or to sizing/inductor.tcl, run `make commit-models` and commit the result.

signoff cannot judge a spiral. Its LVS refuses the lumped model as a schematic of ideal elements, its extraction refuses the model in place of the metal, Magic's own extraction sees LA and LB shorted through the turns, and its benches must read the extraction of the cell they measure, which rules out a script that reads the GDS. Each of these items stands in signoff/pending as a 'tool:' row. The project's own checks stand in for them, as the section Layout rules of the project describes.

## Drawing your own cell

Write a geometry file tests/cases/NAME.geom and a cell script cells/NAME.tcl that calls `ranger::build NAME FAMILY DRAW`, then add NAME to signoff/primitives.toml and write its schematic netlists/NAME.spice. A geometry file is a Tcl dict literal in micrometres, with comment lines starting with #. The reader never evaluates it. It stops with the file, the key and the rule on a missing, unknown or garbled entry, or on a value that breaks a rule.

| family | key | meaning | limit |
|---|---|---|---|
| mos | device | sg13_lv_nmos or sg13_lv_pmos | |
| mos | fingers | active fingers, even so that both ends are sources | at least 2 |
| mos | finger_width | width of one finger | 0.34 um to 38 um |
| mos | length | gate length | at least 0.13 um |
| mos | dummies | dummy fingers at each end | at least 1 |
| inverter | nmos_fingers, pmos_fingers | fingers of each device, even | at least 2 |
| inverter | nmos_width, pmos_width | width of one finger | 0.34 um to 38 um |
| inverter | length, dummies | as for mos | |
| varactor | rows | rows of fingers | at least 1 |
| varactor | fingers | fingers in a row | at least 1, with the array centre within 20 um of the ring |
| varactor | finger_width | width of one finger | at least 0.34 um |
| varactor | length | gate length | at least 0.13 um |
| spiral | outer | outer diameter of the octagon across its flats | at least 20 um |
| spiral | width | width of the trace | 2.01 um to 30 um |
| spiral | spacing | gap between turns | at least 2.0 um |
| spiral | turns | a whole number and a half | at least 1.5, with an inner diameter of at least 4 widths |
| spiral | parallel | 1 to run TopMetal1 under the turns, 0 for TopMetal2 alone | |
| spiral | shield_finger | width of a shield finger | 0.30 um to 5.0 um |
| spiral | shield_slot | slot between fingers, which holds the Activ fill | 3.2 um to 7.2 um |
| floorplan | quadrant | side of each of the four quadrants | at least 20 um, a tile of at most 1.0 mm2 |
| floorplan | keepout | keep-out round each IND box, free of metal fill | at least 3.0 um |
| floorplan | lower_left, lower_right, upper_left, upper_right | the spiral cell in each quadrant | a spiral that fits its quadrant with its keep-out |

Every length is on the 5 nm grid, and a spiral's outer, width and spacing are on the 10 nm grid, so that half of each puts an edge on the 5 nm grid. The 0.34 um finger is the smallest that holds a contact and a Via1 with their endcaps, and the upper limits keep every diffusion within the 20 um latch-up distance of its tie ring (rules LU.a and LU.b of the SG13G2 Layout Rules). A spiral's 45-degree sides lie on the grid only to within 7 nm, and the drawing gives that to the trace, never to the gap, so the trace keeps 10 nm above TM2.a.

## Spirals and their shields

A spiral is a set of concentric regular octagons on TopMetal2, each one pitch inside the last, joined on their bottom-left diagonals. LA leaves the outer turn at the bottom centre. The inner end drops through a TopVia2 pad to a TopMetal1 underpass of the trace's width, which crosses the turns straight up to a pad one pitch outside them, where LB leaves at the top. With parallel set to 1 a copy of the turns runs on TopMetal1, stitched to TopMetal2 by TopVia2 arrays along every axis side and cut away 1.64 um round the underpass. The IND box lies 6 um outside the turns, and both leads run 5 um past it. The cell follows the kit's custom inductor method (SG13G2 Layout Rules, section 6.12). IND covers the spiral, and IND:pin rectangles on the leads touch its edge with the texts LA and LB on IND:text.

The shield fills the IND box under the spiral, less a square opening inside the innermost turn. The diagonals cut it into four sectors. In each sector GatPoly fingers run towards the centre, across the turns above them, and end on the opening or on a 45-degree line 1 um beyond the diagonal, so that the sectors stay 1.41 um apart. The outer end of every finger is contacted to a Metal1 strip over a p+ substrate tie along the IND edge. The strip is cut once, on the left side between two fingers, so that the shield holds no closed loop. It carries a VSS pin at the middle of each side, and the tile above joins the four. Each slot between fingers holds a strip of Activ:filler under PWell:block, which the kit writes with SalBlock and nSD:block. The fill is therefore unsalicided and undoped, and it carries the Activ density under the spiral.

The export step drops the nofill layers that Magic writes over IND. Magic reads them back as obstruction metal, which hides most of the turns' capacitance from its own extraction (117 fF with them and 328 fF without them on spiral_l1). IND alone keeps the kit's fill out.

The kit's KLayout LVS deck takes the inductor's metal less every area over GatPoly, Activ or SalBlock (its inductor derivations), so it would not find a shielded spiral as one device. This was read in the deck and not run.

## Spiral models

Each spiral has a lumped pi model, models/NAME.spice, named after the cell, which the spiral's schematic includes and the benches simulate in place of the drawn metal. sizing/inductor.tcl writes it from the spiral's geometry file, and the first line of the file says so. Change the geometry file and run `make commit-models` rather than editing a model.

| quantity | how the generator finds it |
|---|---|
| series inductance | modified Wheeler formula for an octagon (Mohan et al.), held to the current-sheet formula within 10 % |
| second inductance figure | summation over the straight sides of the drawn centre line, bar self inductance and Neumann mutual inductance |
| resistance | squares of each layer times its sheet resistance, TopMetal1 in parallel where drawn, the two TopVia2 pads, and each layer's skin effect at 2.4 and 4.8 GHz |
| capacitance to ground | the Sakurai-Tamaru line over a plane, from the trace's lowest metal to the shield |
| feed-through capacitance | TopMetal1 under TopMetal2 at the underpass crossings, and the coupling of neighbouring turns |
| shield resistance | the GatPoly fingers from where the capacitance lands to their contacts, the contacts, and the Metal1 strip to its four VSS pins |

The sheet resistances, temperature coefficients, layer thicknesses, area capacitances and via resistances come from the SG13G2 Process Specification, sections 2.7 and 2.13 to 2.17. The specification gives no dielectric constant, and the model takes 4.11, the TopMetal2 to TopMetal1 area capacitance times the oxide between them.

The subcircuit is `.subckt NAME LA LB VSS rscale=1 cox=VALUE`.

| element | between | stands for |
|---|---|---|
| L0 | LA and the ladder | the series inductance, less the ladder's share at 2.4 GHz |
| R0 | ladder and LB | the resistance that the skin effect approaches at high frequency, times rscale |
| R1, L1 | in series, across R0 | the branch that carries the current at DC, times rscale for R1 |
| Cfeed | LA and LB | the underpass crossings and the coupling of neighbouring turns |
| CLA, CLB | LA or LB and the shield | half of cox each |
| RLA, RLB | the shield and VSS | twice the shield resistance each |

The series branch gives the computed resistance at DC, 2.4 GHz and 4.8 GHz, and the Wheeler inductance at 2.4 GHz. rscale scales the metal for a resistance corner, and cox defaults to the generator's capacitance.

The models leave out current crowding between neighbouring turns and the part of the field that passes between the shield's fingers to the substrate, so their Q is optimistic. The formulas do not see the metal's thickness. The summation, which does, gives about 10 % less inductance than the Wheeler value for the stacked TopMetal1 and TopMetal2 trace.

## Floorplan and fill

pfd_floorplan places the four spirals at the centres of four 480 um quadrants, with 30 um of keep-out round each IND box, in a tile of 960 by 960 um. The export step then runs the project's fill step, lib/fill.py, over the tile. It fills Metal1 to Metal5 with 4.2 um squares on a 5 um pitch, and TopMetal1 and TopMetal2 with 7 um squares on a 10 um pitch, outside the keep-outs. It fills Activ with 3.4 um squares, each crossed by a GatPoly:filler bar, up to 2 um from each IND box. Under the spirals the shields carry the Activ and GatPoly. signoff checks the tile with density = true.

These densities come from `signoff run signoff/primitives.toml` at commit 9d87efe, run by .ci/run on a clean clone.

| layer | density | rule |
|---|---|---|
| Activ | 41.85 % | 35 % to 55 % (AFil.g, AFil.g1) |
| GatPoly | 22.19 % | at least 15 % (GFil.g) |
| Metal1 | 41.43 % | 35 % to 60 % (M1.j, M1.k) |
| Metal2 to Metal5 | 40.55 % | 35 % to 60 % (Mn.j, Mn.k) |
| TopMetal1 | 37.17 % | 25 % to 70 % (TM1.c, TM1.d) |
| TopMetal2 | 37.34 % | 25 % to 70 % (TM2.c, TM2.d) |

## Spiral benches

signoff asks every bench for the cell it measures and for a command that reads that cell's extraction. No cell that holds a spiral with its ports can be extracted, so both spiral benches name pfd_floorplan, where each spiral's metal is one net (L1, L2, L3 and LOUT). They take each spiral's capacitance to ground from that extraction.

The bench inductors (benches/inductors.tcl) prints agreement_pct, the worst spiral's disagreement between the Wheeler and current-sheet inductances in percent of the current-sheet value, and cap_agreement_pct, the worst difference between a model's cox and the capacitance that Magic extracts on the same metal, in percent of the extracted value. The bench spiral (benches/spiral.tcl) runs each model in ngspice at every corner, with the extracted capacitance as cox and rscale from the TopMetal sheets at the corner's resistance limit and temperature. It drives LA with LB and VSS grounded, and takes L = Im(Z) / omega and Q = Im(Z) / Re(Z).

These figures come from `signoff run signoff/primitives.toml` at commit 9d87efe, run by .ci/run on a clean clone, at tt.

| spiral | Wheeler L | current-sheet L | agreement | model cox | extracted | L at 2.4 GHz | Q at 2.4 GHz | L at 4.8 GHz | Q at 4.8 GHz |
|---|---|---|---|---|---|---|---|---|---|
| spiral_l1 | 2.692 nH | 2.679 nH | 0.48 % | 0.268 pF | 0.332 pF | 3.047 nH | 16.12 | 4.916 nH | 13.71 |
| spiral_l2 | 0.941 nH | 0.959 nH | 1.91 % | 0.196 pF | 0.221 pF | 0.968 nH | 15.70 | 1.040 nH | 22.52 |
| spiral_l3 | 2.614 nH | 2.601 nH | 0.52 % | 0.263 pF | 0.326 pF | 2.941 nH | 16.08 | 4.595 nH | 14.25 |
| spiral_lout | 1.121 nH | 1.140 nH | 1.64 % | 0.245 pF | 0.269 pF | 1.168 nH | 17.94 | 1.316 nH | 23.85 |

The lowest Q at 2.4 GHz is 15.70 (spiral_l2) at tt, 16.29 at ss_cold and 16.63 at ff_hot. The inductance at 2.4 GHz lies above the series inductance, by 13 % for spiral_l1, because of the spiral's own capacitance, and the rise is larger at 4.8 GHz. Size a tank from the model's impedance at its frequency, not from the series value. The model's cox lies 9 % to 20 % under Magic's extraction. The model leaves out the fringe of the edges that face the next turn, which is the likely part of that difference.

## Varactor C-V bench

The bench cv (benches/cv.sp) measures the capacitance at VARG of two copies of the extracted varactor_c3 at 2.4 GHz. One has its well VW at VVAR, as the divider ties it, and the other at VDD, for comparison. Both gates sit at 0 V DC while VVAR sweeps from 0 to 1.2 V in 10 mV steps. A second sweep holds VVAR at 0.6 V and moves the gate from 0.6 V below to 0.6 V above it, with the well at VVAR, to show the accumulation side of the curve. benches/cv.tcl then prints the figures below.

| figure | what it is |
|---|---|
| tuning_ratio | largest over smallest capacitance over the bias sweep |
| bias_v | the chosen bias, the VVAR of largest capacitance change over a pump swing of 0.1 V peak about it |
| c_bias_pf | the capacitance at the chosen bias |
| cmax_pf, cmin_pf | the largest and smallest capacitance of the bias sweep |
| change_pf | the capacitance change over the swing at the chosen bias |
| accum_pct | the rise of the capacitance above its smallest value with the gate 0.3 V above VVAR |

The plain names are for the well at VVAR. The same figures for the well at VDD carry the prefix vdd_well_. The later steps of the divider use the figures with the well at VVAR.

These figures come from `signoff run signoff/primitives.toml` at commit 38e0c3f, run by .ci/run on a clean clone.

| corner | well | tuning ratio | chosen bias | capacitance at the bias | accum_pct |
|---|---|---|---|---|---|
| tt | VVAR | 3.14 | 0.37 V | 1.14 pF | 10.4 % |
| ss_cold | VVAR | 3.21 | 0.45 V | 1.15 pF | 10.5 % |
| ff_hot | VVAR | 3.06 | 0.28 V | 1.13 pF | 9.9 % |
| tt | VDD | 3.58 | 0.48 V | 1.13 pF | |
| ss_cold | VDD | 3.58 | 0.56 V | 1.24 pF | |
| ff_hot | VDD | 3.59 | 0.41 V | 1.14 pF | |

With the well at VVAR the channel inverts once VVAR exceeds the PMOS threshold, with no body effect, so the chosen bias sits near the threshold's size. At tt it lies 10 mV above the 0.36 V long-channel target of the SG13G2 Process Specification, section 2.2, and `make test` holds it within 0.1 V of that. The well at VDD adds 1.2 V of reverse bulk bias at low VVAR, which raises the threshold and the chosen bias by about 0.11 V. The bias moves by 170 mV over the corners with the well at VVAR. This is why the plan takes VVAR from a replica that tracks the PMOS threshold rather than from a fixed divider.

In the gate sweep of that run at tt, the capacitance stays within 4 % of its smallest value, 0.57 pF, from 0.2 V below VVAR to 0.1 V above it. Further below, the channel inverts. Above, the surface starts to accumulate, and at 0.3 V above VVAR the capacitance has risen by accum_pct. The sizing code uses that figure to bound VARG's positive peak.

## Varactor oxide bench

The bench varactor_oxide (benches/varactor_oxide.sp) drives the extracted varactor_c3 with 0.59 V peak at 4.8 GHz on VARG about 0 V, VVAR at 0.45 V and VW at VVAR, the case of finding R11 of the design review. It prints oxide_v, the largest gate-to-well or gate-to-channel voltage, against the 1.65 V rating. In `signoff run signoff/primitives.toml` at commit 38e0c3f, run by .ci/run on a clean clone, it reads 1.04 V at tt, ss_cold and ff_hot. With the well at VDD the same drive gave 1.79 V in the same command at commit 9d87efe, which is why the well has its own port.

## MOS and inverter benches

The bench mos (benches/mos.sp) measures the on-resistance of nmos_8x2 and pmos_8x4 fully on with 50 mV across them. The bench inverter (benches/inverter.sp) drives inv_2x1 at 4.8 GHz with 20 ps edges into four copies of itself, measures both delays at half the supply, and finds the switching point from a DC sweep. These rows are the project's own and carry no limit.

These figures come from the same run at commit 38e0c3f, on the extracted cells. They are unchanged from the run at commit 9d87efe.

| corner | nmos_8x2 on-resistance | pmos_8x4 on-resistance | inv_2x1 fall delay | inv_2x1 rise delay | inv_2x1 switching point |
|---|---|---|---|---|---|
| tt | 43.2 Ohm | 64.7 Ohm | 33.4 ps | 34.9 ps | 0.617 V |
| ss_cold | 41.8 Ohm | 69.1 Ohm | 34.0 ps | 36.7 ps | 0.610 V |
| ff_hot | 47.3 Ohm | 54.4 Ohm | 33.4 ps | 29.6 ps | 0.623 V |

At full gate drive the NMOS on-resistance is lowest at ss_cold and highest at ff_hot, because at -40 C the mobility gain outweighs both the slow process and the higher threshold.

## Layout rules of the project

checks/ holds KLayout Python scripts that read a built GDS and print a count. Each exits 0 when it ran, 2 when it could not, and with --strict 1 when the count is not 0. `make rules` runs both on every spiral and on the floorplan, and `make test` fails when either finds anything there.

| script | figure | what it counts |
|---|---|---|
| checks/shield.py | shield_violations | an IND with no shield, a shield that leaves open any part of IND outside the centre hole once slots of up to 7.2 um are closed, a shield that forms a closed loop, a shield finger not tied to a VSS label |
| checks/inductor.py | inductor_violations | an IND without the two IND:pin rectangles with LA and LB on its edge, LA and LB not joined by the turns, the turns joined to anything else, a top-level LA or LB label on another net |

checks/inductor.py stands in for the LVS of a spiral, which signoff cannot do.

## Faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, with a [[fault]] entry in signoff/primitives.toml or signoff/pfd.toml.

| fault | configuration | what it plants | must fail |
|---|---|---|---|
| spiral_spacing | primitives | the drawing code narrows the gap on the right of every outer turn to 1.9 um, below the reader | the kit's DRC, TM2.b |
| shield_removed | primitives | the spiral primitive draws no shield | `make rules`, which prints "no shield: no GatPoly in IND" |
| varactor_quarter | pfd | varactor_c3's schematic keeps 38 of its 150 fingers | spec:division, since the tile is held to its schematic |

## Layout of the repository

| folder | contents |
|---|---|
| lib/ | the Magic Tcl library, namespace ranger, one family a file, and the export step's GDS edits and fill in KLayout Python |
| cells/ | one Tcl script a cell |
| tests/cases/ | one geometry file a cell, and broken files for the reader's tests under reader/, the models' tests under inductor/, the sizing tests under sizing/ and the budgets' tests under budgets/ |
| tests/checks/ | Python tests of the layout rules and the export step |
| tests/faults/ | the planted faults |
| tests/fixtures/ | an extracted floorplan netlist for the benches' tests |
| netlists/ | schematic subcircuits, written apart from the layout, one a cell or block |
| models/ | the spirals' lumped models, generated by sizing/inductor.tcl |
| sizing/ | the spiral model generator, the divider's sizing code and budgets, and their output under out/ |
| runs/ | the runs that the budgets read and the studies made outside CI, each with the script that makes it |
| benches/ | ngspice decks and their figure scripts, for the primitives and for the tile |
| checks/ | the project's layout rules |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| lef/ | committed LEF views |
| doc/ | the design review table |

`make test` runs each test file under tests/ and prints one line "N passed, N failed". Besides the primitives' tests it holds the sizing code to the divider paper and to hand values (tests/sizing.test), the budgets' judgements and one residue run against a hand estimate (tests/budgets.test), the capacitor netlists and the benches' Cdc1 against sizing/out/sizes.spice (tests/netlists.test), and the divide bench's choice of trim code on planted verdicts (tests/divide.test).
