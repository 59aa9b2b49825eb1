# ranger-halve

Ranger-halve is a current-driven parametric 2:1 frequency divider for IHP SG13G2 and the Magic Tcl library of layout primitives that draws it. A 4.8 GHz pump drives a clock buffer and a switch-pair driver, whose current pumps a passive three-tank core around an inversion-mode MOS varactor. Above a threshold current the core oscillates at exactly 2.4 GHz, half the pump frequency, and a class-B stage takes that subharmonic to the output. Everything runs from 1.2 V thin-oxide devices. The design follows "Design and Analysis of an On-chip Current-driven CMOS Parametric Frequency Divider" (Yan et al.), section III.

The primitives are meant to be reused. If you build resonators or run phase-noise experiments, you can draw MOS devices, inverters, varactor arrays and shielded spirals of your own sizes from one geometry file each.

## What is built

The library is built in steps. This release holds the MOS, guard, varactor, capacitor, resistor, trim bank, strap, spiral, shield and tank families, the parametric spiral model inductor2, a density floorplan of the four spirals, the sizing code, the trim controller in Verilog and the divider tile as a schematic with its benches. The tile's layout follows, and signoff/pending lists each part that is not built yet.

| cell | family | ports | what it is |
|---|---|---|---|
| nmos_8x2 | mos | D, G, VSS | sg13_lv_nmos, 8 fingers of 2 um by 0.13 um, a dummy at each end |
| pmos_8x4 | mos | D, G, VDD | sg13_lv_pmos, 8 fingers of 4 um by 0.13 um, a dummy at each end |
| guard_nmos | guard | D1 to D4, G1 to G4, VSS | four devices of nmos_8x2 side by side in one p+ ring |
| guard_pmos | guard | D1 to D4, G1 to G4, VDD | four devices of pmos_8x4 side by side in one n+ ring |
| inv_2x1 | inverter | A, Y, VDD, VSS | unit inverter of the clock buffer and the ring oscillator, 2 fingers of 1 um (N) and 2 um (P) |
| varactor_c3 | varactor | VARG, VVAR, VW, VSS | inversion-mode sg13_lv_pmos array of 5 rows of 30 fingers, 2 um by 0.5 um |
| cap_c1 | cap | PLUS, MINUS | C1 of Z1, one cap_cmim unit of 32.58 um square |
| cap_c2 | cap | PLUS, MINUS | C2 of Z2, one unit of 21.67 um |
| cap_cdc1 | cap | PLUS, MINUS | the pump coupling capacitor Cdc1, one unit of 28.66 um |
| cap_cdc2 | cap | PLUS, MINUS | the output coupling capacitor Cdc2, one unit of 8.11 um |
| cap_cout | cap | PLUS, MINUS | Cout of the output tank, one unit of 49.53 um |
| cap_vbg | cap | PLUS, MINUS | the bypass of M3's gate bias VBG, one unit of 25.765 um |
| cap_bypass | cap | PLUS, MINUS | the bypass of VVAR, a 2 by 2 array of units of 71.16 um |
| res_rbias | res | PLUS, MINUS, VSS | Rbias of the output stage, one rppd bar of 0.5 um by 19.415 um |
| res_replica | res | PLUS, MINUS, VSS | the feed of the varactor bias replica, six bars of 0.5 um by 58.145 um in series |
| res_gate_feed | res | PLUS, MINUS, VSS | the feed of M3's gate bias, drawn as res_replica |
| trim_bank | trim_bank | VARG, TRIM0, TRIM1, TRIM2, VSS | the trim bank at VARG, 1, 2 and 4 units of 5.72 um, each group switched to VSS by an sg13_lv_nmos of 8 fingers of 2.5 um a unit |
| strap_z3_core | strap | A, B | the strap of Z3 from CORE on Metal1 up to L3's LA, a 12 um by 11.7 um via stack under a 20 um TopMetal2 run |
| strap_z3_varg | strap | A, B | the strap of Z3 from L3's LB down to the varactor's gate spine VARG, drawn as strap_z3_core from Metal3 up |
| spiral_l1 | spiral | LA, LB, VSS | L1 of Z1, near 2.65 nH: 336.7 um across, 12 um wide, 2 turns |
| spiral_l2 | spiral | LA, LB, VSS | L2 of Z2, near 0.954 nH: 194.6 um across, 18 um wide, 2 turns |
| spiral_l3 | spiral | LA, LB, VSS | L3 of Z3, near 2.59 nH: 329.4 um across, 12 um wide, 2 turns |
| spiral_lout | spiral | LA, LB, VSS | Lout of the output tank, near 1.1 nH: 224.1 um across, 20 um wide, 2 turns |
| tank_lout | tank | VDDO, D, G, VSS | the output tank: spiral_lout over its shield with its LB lead on a via stack down to the drain of an sg13_lv_nmos of M3's size, 8 fingers of 2 um, and LA as VDDO |
| pfd_floorplan | floorplan | L1_LA, L1_LB, L2_LA, L2_LB, L3_LA, L3_LB, LOUT_LA, LOUT_LB, VSS | the four spirals in 480 um quadrants with the project's fill, a finished area for density, each spiral's leads brought out as ports |

Every device group sits inside a closed tie ring, a substrate tie around NMOS and an n-well tie around PMOS, so that each cell is clean on its own. A p+ ring is always on VSS. An n+ ring is on VDD around PMOS devices and on the well port VW in varactor_c3. In nmos_8x2, pmos_8x4, guard_nmos, guard_pmos and inv_2x1 the ring port joins the sources, the bodies, the tie ring and the dummies. In varactor_c3 the gates form VARG, the sources and drains form VVAR, and the n-well tie ring is the port VW, so that you choose the well's bias. A substrate tie ring on VSS surrounds the well. The divider ties VW to VVAR. Every spiral lies over its own patterned ground shield, whose tie strip carries VSS. All ports are labelled on metal in the top cell.

## Tools

You need these tools on your PATH.

| tool | used for |
|---|---|
| Magic 8.3.613 or newer | drawing the cells, writing GDS and LEF, extraction |
| Netgen | LVS |
| KLayout with its Python module | the kit's DRC, the export step's GDS edits and fill, the project's layout rules |
| ngspice 45 with OSDI and XSPICE | the benches, and the trim controller through d_cosim |
| Verilator 5 and g++ | the trim controller's library for d_cosim, which ngspice's vlnggen script builds |
| Icarus Verilog 13 | the trim controller's own test |
| Tcl 8.6 with tcltest | the library and its tests |
| GNU make | the build |
| IHP SG13G2 open PDK | under `$PDK_ROOT` (default /opt/pdk) |
| signoff | the project's sign-off |

The build sets `PDK=ihp-sg13g2` for every tool it runs, whatever your shell's PDK names. Magic always starts with the kit's ihp-sg13g2.magicrc. Python is the one that `PYTHON_EXE` names, or `python3`, and it must import `klayout.db`.

## Set-up

Run these two commands in a fresh clone.

    make
    make test

`make` draws every cell from its geometry file and writes build/mag, build/gds and build/lef, writes the spiral model into build/models, and builds the trim controller into build/controller. `make test` builds what it needs, runs the project's own tests (tcltest and Python unittest) and ends with one line such as "229 passed, 0 failed".

A test that fails and stays in, because what it holds is not met yet, is a listed miss. A tcltest case is listed in tests/misses with its file and reason, and a Python case is marked as an expected failure with its reason beside it. `make test` prints each listed miss and their count before its last line, and counts a listed miss that passes as a failure, so that the list stays true.

## Sign-off

`make signoff` runs `signoff run signoff/primitives.toml` and then `signoff run signoff/pfd.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and nothing is signed off. CI (.ci/run) installs what it uses, runs `make`, `make test`, `make budgets` and `make signoff`, prints signoff/pending and the time of each stage, and fails when any of them fails.

The committed LEF views under lef/, the spiral model models/inductor2.spice and sizing/out/sizes.spice must equal the built ones. A LEF view holds the pins and, on each layer that the cell uses, an obstruction of the cell's area less the room round its pins, written by Magic's `lef write -hide -pinonly`. After a change to the drawing, run `make lef` and commit the result. After a change to sizing/inductor.tcl, run `make commit-models` and commit the result.

signoff checks each spiral's LVS through the kit's KLayout deck, as the section Spirals and their shields describes, and takes each spiral's extraction from `make extracted`, as the section Netlists of cells with spirals describes. It cannot judge a strap. Its LVS refuses a strap's schematic as one with no device, and its extraction refuses a strap, whose two ports are one net. Both items stand in signoff/pending as 'tool:' rows. The project's own checks stand in for them, as the section Layout rules of the project describes.

## Drawing your own cell

Write a geometry file tests/cases/NAME.geom and a cell script cells/NAME.tcl that calls `ranger::build NAME FAMILY DRAW`, then add NAME to signoff/primitives.toml and write its schematic netlists/NAME.spice. A geometry file is a Tcl dict literal in micrometres, with comment lines starting with #. The reader never evaluates it. It stops with the file, the key and the rule on a missing, unknown or garbled entry, or on a value that breaks a rule.

| family | key | meaning | limit |
|---|---|---|---|
| mos | device | sg13_lv_nmos or sg13_lv_pmos | |
| mos | fingers | active fingers, even so that both ends are sources | at least 2 |
| mos | finger_width | width of one finger | 0.45 um to 38 um |
| mos | length | gate length | at least 0.13 um |
| mos | dummies | dummy fingers at each end | at least 1 |
| guard | device | the mos cell whose geometry file each device of the group takes | a mos cell under tests/cases |
| guard | count | devices in the group | at least 2 |
| inverter | nmos_fingers, pmos_fingers | fingers of each device, even | at least 2 |
| inverter | nmos_width, pmos_width | width of one finger | 0.45 um to 38 um |
| inverter | length, dummies | as for mos | |
| varactor | rows | rows of fingers | at least 1 |
| varactor | fingers | fingers in a row | at least 1, with the array centre within 20 um of the ring |
| varactor | finger_width | width of one finger | at least 0.34 um |
| varactor | length | gate length | at least 0.13 um |
| spiral | outer | outer diameter of the octagon across its flats | at least 40 um, with straight bottom sides long enough for the leads and the jog |
| spiral | width | width of the trace | 2.0 um to 30 um |
| spiral | spacing | gap between turns | at least 2.0 um |
| spiral | turns | turns of the trace | exactly 2 |
| spiral | shield_finger | width of a Metal1 shield finger | 0.2 um to 5.0 um |
| spiral | shield_slot | slot between fingers | 0.22 um to 5.0 um |
| floorplan | quadrant | side of each of the four quadrants | at least 20 um, a tile of at most 1.0 mm2 |
| floorplan | keepout | keep-out round each IND box, free of metal fill | at least 3.0 um |
| floorplan | lower_left, lower_right, upper_left, upper_right | the spiral cell in each quadrant | a spiral that fits its quadrant with its keep-out |
| tank | spiral | the spiral cell whose turns and shield it draws | a spiral under tests/cases |
| tank | device | the mos cell of the device on LB's lead | an sg13_lv_nmos under tests/cases |
| tank | stack | height of the via stack under LB's lead, from Metal2 up, across the lead's width | at least 1.90 um, room for one TopVia2 |
| cap | unit_width, unit_length | sides of one MIM unit | at least 1.14 um (MIM.a), an area of 1.30 um2 (MIM.f) to 5625 um2 (MIM.g) |
| cap | rows, columns | units in the array | at least 1 |
| res | width | width of one rppd bar | at least 0.50 um (Rppd.a) |
| res | length | length of one bar's body, between its heads | at least 0.50 um (Rppd.e) |
| res | segments | bars in series | at least 1 |
| trim_bank | unit_width, unit_length | sides of one MIM unit | as for cap |
| trim_bank | switch_finger_width | width of one switch finger | 0.45 um to 38 um |
| trim_bank | switch_fingers | switch fingers for one unit, even; bit b has 2^b times as many | at least 2 |
| trim_bank | length, dummies | the switches' gate length and dummy fingers, as for mos | |
| strap | bottom | metal1, or metal3 for the varactor's gate spine | |
| strap | width | the footprint across the run, and the run's width | at least 2.0 um (TM2.a) |
| strap | height | the footprint along the run | at least 1.90 um, room for one TopVia2 |
| strap | length | the TopMetal2 run beyond the footprint | 0 or more |
| strap | via1, via2, via3, via4, topvia1, topvia2 | cuts of each via layer | 0 below the bottom metal, at least 1 above it, and no more than fit the footprint |

Every length is on the 5 nm grid, and a spiral's outer, width and spacing are on the 10 nm grid, so that half of each puts an edge on the 5 nm grid. A MOS finger of 0.45 um is the smallest whose drain strip of Metal1 meets the 0.09 um2 of M1.d, and a varactor finger of 0.34 um the smallest that holds a contact and a Via1 with their endcaps. The upper limits keep every diffusion within the 20 um latch-up distance of its tie ring (rules LU.a and LU.b of the SG13G2 Layout Rules). A spiral's 45-degree sides lie on the grid only to within a few nm. The drawing rounds each diagonal's offset up to the grid at every step inward, so that no diagonal trace or gap is narrower than the axis sides, where the kit's LVS deck reads the width and the spacing.

## Guard rings

Every tie ring in the library is painted by ranger::guard::ring, which takes the tie type and the ring's inner box and returns its outer box. The ring is 0.30 um of diffusion under Metal1, with one row of contacts 0.07 um inside each edge. Type p is a p+ substrate tie. Type n is an n+ well tie, and it brings an n-well that covers the ring and everything inside it with 0.24 um to spare (NW.e). The mos, inverter, varactor, res and trim bank families all draw their rings with it, so a change to the ring reaches every cell.

A guard cell is a group of count devices of one mos cell, drawn side by side so that each device's ring shares its right side with the next one's left. One closed ring then surrounds the group, with a shared side between each pair of devices. A group of sg13_lv_nmos gets a p+ ring on VSS, and a group of sg13_lv_pmos an n+ ring on VDD, mirrored in y as pmos_8x4 is. Device k has its drain bus on Metal2 as the port Dk and its gate pad on Metal3 as Gk. The ring port runs on Metal1 along the joined source rails.

The reader holds every diffusion point of a group within 20 um of the ring (LU.a in the n-well, LU.b in the substrate). A device's farthest point lies half the shorter side of its ring's inner box from the ring. The mos family's finger width of at most 38 um already keeps that within 19.675 um, so the guard's own check refuses a device only if that limit is ever raised.

In varactor_c3 the n+ ring on VW lies inside a p+ ring on VSS, both drawn by the same procedure.

## Capacitors, resistors and the trim bank

The values of these cells come from the sizing code (see Sizing), and `make test` holds every geometry file and schematic to sizing/out/sizes.spice.

A cap cell is an array of rows by columns equal cap_cmim units, each one MIM device, with PLUS the top plate and MINUS the bottom plate. A value that needs more than MIM.g's 5625 um2 is an array of smaller units, and the reader refuses a larger unit. All units sit on one Metal5 sheet, the common bottom plate, which encloses every MIM by 0.6 um (MIM.c). Each unit's TopMetal1 plate lies 0.2 um inside its MIM over a TopVia1 array (Magic's mimcc), as in the kit's own cap_cmim, and 1.64 um TopMetal1 straps cross each gap to join the plates into one top plate. The gap leaves 1.64 um between plates (TM1.b), so it is 1.24 um between wide units, above MIM.b's 0.6 um. A unit too narrow for a 1.64 um plate inside it gets a plate of 1.64 um that reaches past its MIM, and a wider gap. The kit's KLayout deck was run on straps across the gap and on such narrow units, and MIM.e (TopMetal1 space to MIM) does not fire on a strap that joins two plates. PLUS is labelled on the first unit's TopMetal1 plate and MINUS on the Metal5 margin below the first row. ranger::cap::draw_array draws an array inside another cell and returns its plates and outline.

The trim bank draws each bit b as a column: an sg13_lv_nmos switch of 2^b times switch_fingers, drawn by the mos family's device procedure in its own substrate tie ring, under one row of 2^b cap units drawn by ranger::cap::draw_array. The switch's Metal2 drain bus rises through Via2, Via3 and Via4 bars to a Metal5 sheet that joins the array's bottom plate, 0.5 um above the tie ring, which keeps the Via4s more than 0.81 um from the MIM (the kit's Magic rule for Via4 under a MIM). TopMetal1 straps join the top plates of the three arrays into VARG, a Metal1 bar joins the source rails, which carry the sources, bodies and dummies, into VSS, and each gate's Metal3 pad is its TRIM port. The smallest switch finger is 0.45 um, as in the mos family.

A res cell is a row of straight rppd bars, with no bend ('bar 0'), 1.0 um apart and joined in series at alternate ends on Metal1. PLUS and MINUS are lifted to Metal2 pads at the free ends. Each head carries one row of contacts exactly 0.20 um from the body's SalBlock (Rppd.c). Magic writes the pSD round the bar itself (Rppd.b), and the export step adds EXTBlock 0.18 um round each bar and its heads (Rppd.d), which Magic does not write. A closed p+ substrate tie ring 0.80 um from the poly is VSS, the resistor's body terminal.

## Straps

A strap is a via stack from a bottom metal up to TopMetal2, followed by a TopMetal2 run. Every metal from the bottom one up covers the footprint, and TopMetal2 runs on from the footprint's top edge for the run's length. Port A is the bottom metal over the footprint, and port B is the last 2 um of the run. A strap is a wire, so its schematic is a subcircuit with ports A and B and no element. The sizes of both straps of Z3 come from the sizing code (see Sizing), and `make test` holds their geometry files to sizing/out/sizes.spice.

Each via layer is an array of exactly its count of cuts. The drawing paints one Magic contact region a cut, which the kit's cif output turns into one cut, so the GDS holds the count of the geometry file, and `make test` counts the cuts in the built GDS. The cuts fill rows across the footprint from the bottom up, the last row may be partial, and the array is centred in the footprint.

| via layer | cut | space | enclosure on every side |
|---|---|---|---|
| Via1 to Via4 | 0.19 um | 0.29 um (Vn.b1) | 0.05 um (Vn.c1) |
| TopVia1 | 0.42 um | 0.42 um (TV1.b) | 0.42 um (TV1.d) |
| TopVia2 | 0.90 um | 1.06 um (TV2.b) | 0.50 um (TV2.c and TV2.d) |

Via1 to Via4 keep Vn.b1 in both directions, although the rule asks for it in one only. A footprint tall enough for one TopVia2 holds at least four rows at that space, and three rows at Vn.b's 0.22 um never hold more cuts, which `make test` checks for every width from 2 um to 40 um.

Both strap cells pass the kit's DRC and signoff's LEF check. signoff cannot judge their connectivity. Its LVS refuses the schematic ('the schematic holds no device'), and its extraction refuses the cell, because A and B are one net ('the ports A and B are shorted'). In their place `make test` traces the metals and cuts of each built strap and requires A and B on one net, and the strap rule counts every via layer's cuts against the geometry file.

## Spirals and their shields

A spiral is two turns of a regular octagon on TopMetal2, one pitch apart, with TopMetal1 under the turns. Both leads leave at the bottom. LA runs up into the outer turn, and the trace runs clockwise round it, steps up a jog of one pitch on the bottom side to the inner turn, runs round that and ends at a pad on the inner turn's bottom side. LA's lead, the jog and the pad sit side by side, a gap apart, in the middle of the room that the straight bottom sides leave. The pad drops through TopVia2 to a TopMetal1 underpass of the trace's width, which crosses the outer turn downwards to a second pad a gap below it. There LB rises to TopMetal2 and leaves through the IND edge beside LA.

TopMetal1 follows the turns everywhere but round the underpass, where it is cut 1.64 um clear of it (TM1.b), and TopVia2 arrays stitch it to TopMetal2 along every axis side. The IND box lies 6 um outside the turns at the sides and the top and 6 um below the LB pad, and both leads run 5 um past it.

The cell follows the kit's custom inductor method (SG13G2 Layout Rules, section 6.12), and it carries the marks that the kit's KLayout LVS deck reads.

| mark | GDS layer | place |
|---|---|---|
| IND | 27/0 | the box round the turns and the LB pad |
| IND:pin | 27/2 | a rectangle 1 um deep on each lead at the bottom IND edge |
| IND:text | 27/25 | LA and LB, one in each pin |
| TEXT | 63/0 | inductor2, at the centre |
| TopMetal2:pin and TopMetal2:text | 134/2 and 134/25 | the ports LA and LB, on the leads outside IND |
| Metal1:pin and Metal1:text | 8/2 and 8/25 | the port VSS, at the middle of each side of the shield's tie strip |

The shield fills the IND box under the spiral, less a square opening inside the inner turn. The diagonals cut it into four sectors. In each sector Metal1 fingers run towards the centre, across the turns above them, and end on the opening or on a 45-degree line 1 um beyond the diagonal, so that the sectors stay 1.41 um apart. The fingers sit on the pitch of shield_finger and shield_slot, one on the sector's axis, and the pitch leaves up to a slot and a pitch between the outermost finger and the strip of the side beside it. A further finger a slot short of that strip closes the room at each end of the row, and where that would leave less than 0.22 um beside the outermost finger, the outermost finger widens instead. Without it a fine shield of 0.3 um fingers and 3.2 um slots left 6 um open at every IND corner. Every finger runs out over a Metal1 strip along the IND edge, which lies over a p+ substrate tie, Activ under pSD with a row of contacts. The strip is cut once, on the left side between two fingers, so that the shield holds no closed loop. The tie leaves out the bottom edge under each lead and 1 um either side of it, so that no diffusion lies under a lead. The tile above joins the four VSS pins. Nothing but Metal1 and the tie lies under IND, so none of the layers that the deck cuts out of an inductor's metal lies under the turns.

The export step drops the nofill layers that Magic writes over IND. Magic reads them back as obstruction metal, which hid most of the turns' capacitance from its own extraction on the first spiral_l1 (117 fF with them and 328 fF without them). IND alone keeps the kit's fill out.

### LVS of a spiral

The schematic of each spiral cell is one instance of the kit's inductor, `XL1 LA LB VSS inductor2 w=... s=... d=... nr_r=2`, with the drawn trace width, spacing, inner diameter and turn count. signoff runs LVS on it through the kit's KLayout deck, which takes the TopMetal2 and TopMetal1 inside IND as the inductor. The deck takes w as the smallest width of that TopMetal2, s as its smallest space and nr_r as its count of pieces, which is two for two turns and LB's lead. It takes d from the edges of the metal's box that touch no pin, less 2 (nr_r - 1) s and 2 nr_r w. With both pins on the bottom edge that gives d = outer - 4 w - 2 s.

The deck read back the drawn values of every spiral in `signoff run signoff/primitives.toml --only drc,lvs,lef`, and LVS passed. The schematic of pfd_floorplan is four such instances, XL1, XL2, XL3 and XLOUT, each between its spiral's two lead ports and VSS, and the deck finds the four spirals there too.

| cell | outer | w | s | d | nr_r |
|---|---|---|---|---|---|
| spiral_l1 | 336.7 um | 12 um | 2.5 um | 283.7 um | 2 |
| spiral_l2 | 194.6 um | 18 um | 2.5 um | 117.6 um | 2 |
| spiral_l3 | 329.4 um | 12 um | 2.5 um | 276.4 um | 2 |
| spiral_lout | 224.1 um | 20 um | 2.5 um | 139.1 um | 2 |

signoff compares the four values. Schematics with d 4.8 % short, s 4 % wide or nr_r 3 failed LVS, and one with a fifth parameter cturns=1 passed, since the deck measures only those four.

## Spiral models

All four spirals share one parametric model, the subcircuit inductor2 in models/inductor2.spice. Its terminals and its first four parameters are those of the kit's LVS deck, which extracts a drawn spiral as inductor2 and measures w, s, d and nr_r. Each spiral's schematic is one instance with the drawn values, such as `XL1 LA LB VSS inductor2 w=12u s=2.5u d=283.7u nr_r=2` for spiral_l1, and signoff reads the model through the spice include of both configurations. No schematic includes it. The sizing code, the budgets and the benches use the same formulas, so a spiral of any legal size simulates from the four numbers that LVS compares.

`.subckt inductor2 LA LB VSS w=12u s=2.5u d=212u nr_r=2 cturns=1 rscale=1`

| parameter | meaning |
|---|---|
| w, s | trace width and spacing, in metres |
| d | inner diameter, the outer diameter less 2 nr_r w and 2 (nr_r - 1) s, in metres |
| nr_r | turns, 2 for every spiral of the library |
| cturns | 1 puts the capacitance to the shield in, 0 leaves it out for a netlist that carries Magic's capacitance instead |
| rscale | scale of the series resistance for a resistance corner and temperature |

sizing/inductor.tcl writes the model, and its first line says so. Each element value is a .param expression over w, s, d and nr_r in SI units. The generator holds each formula once, as an expression that both Tcl's expr and ngspice read, and evaluates it in Tcl for the sizing code and its tables. The expressions use only sqrt, exp, log and pow, which both read alike. Every literal carries a decimal point, because Tcl divides integers as integers, and the generator stops on a formula with an integer literal. Change sizing/inductor.tcl and run `make commit-models` rather than editing the model.

| element | between | stands for |
|---|---|---|
| L0 | LA and the ladder | the series inductance, less the ladder's share at 2.4 GHz |
| R0 | ladder and LB | the resistance that the skin effect approaches at high frequency, times rscale |
| R1, L1 | in series, across R0 | the branch that carries the current at DC, times rscale for R1 |
| Cfeed | LA and LB | the underpass crossing and the coupling of neighbouring turns |
| CLA, CLB | LA or LB and the shield | half of the capacitance to the shield each, times cturns |
| RLA, RLB | the shield and VSS | twice the shield resistance each |

The series branch gives the computed resistance at DC, 2.4 GHz and 4.8 GHz, and the Wheeler inductance at 2.4 GHz.

| quantity | how the model finds it |
|---|---|
| series inductance | modified Wheeler formula for an octagon of nr_r turns from the outer diameter to d (Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances") |
| resistance | the turns' centre line, 8 tan(pi/8) nr_r davg long, on TopMetal2 and TopMetal1 in parallel, TopMetal2 alone where TopMetal1 is cut for the underpass (the trace width and 1.64 um each side), the underpass on TopMetal1 and the leads on TopMetal2 over the 6 um IND margin, and two TopVia2 pads of the trace width. Each sheet rises by its skin effect at 2.4 and 4.8 GHz, with the current within one skin depth of one face |
| capacitance to the shield | the Sakurai-Tamaru area term over the octagonal ring from d to the outer diameter, and the fringe term of the stacked 7.8 um trace on its outer and inner edges only. The shield is a plane at the top of Metal1, 4.97 um under TopMetal1. Each lead is a lone line over the margin |
| feed-through capacitance | TopMetal1 under TopMetal2 over the width squared at the underpass crossing, and the Sakurai-Tamaru coupling across each gap at 1 / nr_r^2 of its value, since neighbouring turns differ by the voltage of one turn |
| shield resistance | charge landing on the Metal1 fingers under the trace, all turns at their mean apothem, runs out along the fingers to the tie strip and along the strip to the VSS pins at the middle of each side. The strip's cut lies beside the left pin, so the quarter of the strip from there to the top pin is grounded at the top pin only |

The sheet resistances, temperature coefficients, layer thicknesses, area capacitance and via resistance come from the SG13G2 Process Specification, sections 2.13 to 2.17. The specification gives no dielectric constant, and the model takes 4.11, the TopMetal2 to TopMetal1 area capacitance times the oxide between them. The model sees only w, s, d and nr_r, so it takes the IND margin, the TopMetal1 clearance, the shield's fingers of 2.0 um on a 4.0 um pitch and its tie strip from the library, and `make test` holds each of them to lib/spiral.tcl, lib/shield.tcl and the geometry files.

The generator checks two of its closed forms against numerical sums over a two-turn centre line. It sums the inductance over the line's straight sides, with the bar self inductance of the stacked trace and the Neumann mutual inductance of every pair. It finds the shield resistance by walking the line in 1 um steps, landing each step's charge on the finger under it, and following that charge along the finger and the strip to the pins. `make test` holds the Wheeler value to the summation within 15 % and the closed-form shield resistance to the walk within 5 % at every divider spiral.

`make models` prints each spiral's table into build/log/inductor2.model.log. These are its figures at typical sheets, with the turns' capacitance in, at commit fae9e76.

| spiral | w | d | Wheeler L | summation | R at DC | R at 2.4 GHz | turns to shield | shield R | L at 2.4 GHz | Q at 2.4 GHz | L at 4.8 GHz | Q at 4.8 GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| spiral_l1 | 12 um | 283.7 um | 2.692 nH | 2.415 nH | 1.267 Ohm | 2.271 Ohm | 0.3452 pF | 0.561 Ohm | 3.075 nH | 15.55 | 5.228 nH | 13.63 |
| spiral_l2 | 18 um | 117.6 um | 0.9413 nH | 0.8104 nH | 0.4517 Ohm | 0.8042 Ohm | 0.226 pF | 0.3181 Ohm | 0.9686 nH | 17.14 | 1.045 nH | 25.21 |
| spiral_l3 | 12 um | 276.4 um | 2.614 nH | 2.338 nH | 1.239 Ohm | 2.22 Ohm | 0.3371 pF | 0.5488 Ohm | 2.964 nH | 15.56 | 4.834 nH | 14.32 |
| spiral_lout | 20 um | 139.1 um | 1.122 nH | 0.9722 nH | 0.4641 Ohm | 0.831 Ohm | 0.2832 pF | 0.3636 Ohm | 1.171 nH | 19.48 | 1.328 nH | 27.09 |

The inductance at 2.4 GHz lies above the series inductance, by 14 % for spiral_l1, because of the spiral's own capacitance, and the rise is larger at 4.8 GHz. Size a tank from the model's impedance at its frequency, not from the series value.

The model leaves out current crowding between neighbouring turns and the field that passes between the shield's fingers to the substrate, so its Q is optimistic. The Wheeler formula does not see the trace's thickness or the lengths that the leads take from two whole turns, and the summation, which does, gives 10 % to 14 % less inductance.

## Spiral benches

The bench inductors (benches/inductors.tcl) prints agreement_pct, the worst spiral's disagreement between the Wheeler and current-sheet inductances in percent of the current-sheet value, each spiral's L and Q at 2.4 and 4.8 GHz from inductor2 at typical sheets, and cap_agreement_pct, the worst difference between the model's capacitance to the shield and the capacitance that Magic extracts on the same metal of pfd_floorplan, in percent of the extracted value. The bench spiral (benches/spiral.tcl) runs inductor2 at each spiral's drawn values in ngspice at every corner, with rscale from the TopMetal sheets at the corner's resistance limit and temperature. It switches the model's turn capacitance off and puts the capacitance that the extraction of pfd_floorplan holds on the spiral's lead nets in its place, half at each end. It drives LA with LB and VSS grounded, and takes L = Im(Z) / omega and Q = Im(Z) / Re(Z). signoff runs a command bench only when it reads its cell's extracted netlist, and both benches name pfd_floorplan. There each spiral's capacitance is all that the netlist puts on its two lead nets, such as L1_LA and L1_LB, which holds its turns' capacitance and its leads'. The bench inductors also prints each spiral's turn capacitance from the model and from Magic, cap_model_pf_NAME and cap_magic_pf_NAME, as stretch rows.

## Netlists of cells with spirals

Magic's extraction of a spiral joins LA to LB through the turns, so signoff cannot extract a cell with a spiral itself. `make extracted` writes the project's own netlist of each spiral cell, of tank_lout and of pfd_floorplan, build/extracted/NAME.spice, for signoff's extracted key. `make test` and `make signoff` write them first.

The netlist is Magic's extraction of a copy of the cell without its turns, with one kit inductor device for each spiral in their place. Its ports are the cell's, in Magic's order, which is the schematic's.

| element | between | value |
|---|---|---|
| XLk | the spiral's LA and LB nets, and its shield's net | inductor2 with the drawn w, s, d and nr_r, and cturns=0 |
| CLkA, CLkB | LA or LB and the shield's net | half of the turns' capacitance each |
| the cut copy's elements | their nets as Magic names them | as Magic extracted them |

k counts the spirals from 1 in the order that the drawing records them. The drawing writes build/mag/NAME.spirals beside the cell, one line for each spiral that it places: the spiral's geometry file, the nets of its two leads as labelled in the cell, and its IND box. The step reads w, s, d and nr_r from the geometry file through the spiral family, so d is the family's drawn inner diameter and nr_r the drawn count of turns. cturns=0 switches the model's capacitance of the turns off, because CLkA and CLkB carry Magic's.

The third terminal of inductor2 is the ground of the model's shield, so the step joins it to the net that the spiral's shield lies on, which is VSS when the shield is tied. Before the extraction the cut labels the largest Metal1 piece inside each IND spiral_shield_k, and the step takes the net of that label from Magic's .ext file. A spiral with no Metal1 inside its IND gets the substrate's net there. A shield cut off from VSS therefore puts the inductor's third terminal on a net of its own, where the shield rule finds it.

The turns' capacitance is what Magic finds on the turn metal in a second copy that holds only what lies inside each IND, the turns labelled spiral_turns_k, with their shield, tie and fill. A spiral's capacitance thus does not depend on the nets that its leads share in the cell around it. `make test` holds each spiral's total on its two lead nets within 3 % of Magic's extraction of the whole cell, where LA and LB are one net.

| script | what it does | writes |
|---|---|---|
| lib/cut.py | copies the built GDS without the TopMetal1, TopVia2 and TopMetal2 inside IND, and a second time with only what lies inside IND, labels each shield and each spiral's turns, and flattens a cell that places spirals | build/extract/cut/NAME.gds and build/extract/turns/NAME.gds |
| lib/extract.tcl | extracts a GDS with Magic, with capacitance and without resistance, into one flat subcircuit | build/extract/cut/NAME.spice and build/extract/turns/NAME.spice, and build/extract/full/NAME.spice of the whole cell for the tests |
| lib/assemble.tcl | writes the netlist above | build/extracted/NAME.spice |

The leads outside IND stay in the cut copy with their labels, so LA and LB come out as two nets, each with whatever else the cell joins to it, as the drain in tank_lout. A cell without IND and without a spiral record comes out as Magic extracts it: the cut copies its GDS byte for byte, and the assembly its netlist. `make test` runs nmos_8x2 through the step to hold that, and a made-up cell of two spirals of different sizes to hold that each gets its own instance. The cut stops on a missing or garbled spiral record, on a recorded spiral whose box matches no IND, on an IND that is no recorded spiral, and on an IND without TopMetal2. The assembly stops on a missing or unreadable file, on a control line or a garbled element in Magic's netlist, on a lead net that the cut copy lacks, on a spiral whose turns hold no capacitance, on a shield label that the netlist gives under two names, and on an element of the cut copy with a name that it writes.

signoff's pex compares the w, s, d and nr_r of each XLk with the schematic's instance and does not read cturns. `signoff extract` does not overwrite a file that it did not write, so give it another --to for a cell with spirals.

## Output tank

tank_lout proves on one small cell the route that the tile takes, a spiral that shares a net with a device. It draws spiral_lout and its shield as the spiral cell does. LA's lead is the port VDDO. LB's lead runs on 6 um below its end over a via stack from Metal2 up to TopMetal2 across the lead's 20 um width, with every via layer filled. Below the stack sits an sg13_lv_nmos drawn by the mos family from nmos_8x2.geom, the size of M3 in the output stage, with a Metal2 bar from its drain bus up into the stack. That bar is the port D, the gate's Metal3 pad is G, and a 1 um Metal1 bar joins the device's rail to the shield's tie strip between the two leads, so that VSS is one net. `make test` holds the device to M3's width, length and fingers in netlists/output_stage.spice, since the sizing code does not size M3. The output stage puts LA on VDDO and LB on M3's drain, as the cell does.

The schematic is one inductor2 from VDDO to D with the spiral's drawn values and one sg13_lv_nmos. The cell passes signoff's drc, lvs, pex, lef and rebuilt, with its extraction from `make extracted`, where the turns' copy holds only what lies inside IND and the cut copy holds the stack, the device and their capacitance as Magic extracts them.

The bench tank (benches/tank.tcl) holds LA at vdd and the gate at M3's idle bias VBG, which it reads for the corner from runs/gate_bias.txt, drives a unit AC current into D, and takes the frequency of the largest |Z|, refined by a parabola through the three points round it. It runs the extracted netlist and the schematic at each corner and prints both resonances, their difference and the drain's capacitance, which a second copy of M3 alone gives from Im(Y) at 1 GHz. The difference is the row tank_resonance_difference, at most 3 %, and the other three are stretch rows. The spiral runs at typical sheets, so the corners move only the device. These figures come from tests/tank.test in `make test` at commit aecd600.

| corner | VBG | resonance, extracted | resonance, schematic | resonance, by hand | difference | drain |
|---|---|---|---|---|---|---|
| tt | 0.4459 V | 10.600 GHz | 11.528 GHz | 11.182 GHz | 8.05 % | 8.76 fF |
| ss_cold | 0.5331 V | 10.596 GHz | 11.523 GHz | 11.178 GHz | 8.04 % | 8.91 fF |
| ff_hot | 0.3632 V | 10.604 GHz | 11.532 GHz | 11.187 GHz | 8.05 % | 8.62 fF |

By hand, with LA at an AC ground, the capacitance across the spiral at D is the model's LB half of the capacitance to the shield, its feed-through capacitance and the drain's, 173.0 fF at tt, and the model's L at 2.4 GHz is 1.171 nH. 1 / (2 pi sqrt(L C)) lies 3 % under the schematic's resonance at each corner, and `make test` holds the two within 5 %. The difference comes from the model's L, which falls towards the resonance. The difference column is the extracted resonance's, in percent of the schematic's.

The plan asks for the extracted resonance within 3 % of the schematic's, and it lies 8 % under it at every corner. The row stands in signoff/pending, and `make test` keeps the same bar as three listed misses. Magic gives the turns 311 fF against the model's 286 fF, and the via stack and the drain's wiring add 15.5 fF at D. The model's capacitance alone puts the two resonances 3.7 % apart, so the bar needs the model's turn capacitance fitted to Magic's, not a smaller stack.

## Floorplan and fill

pfd_floorplan places the four spirals at the centres of four 480 um quadrants, with 30 um of keep-out round each IND box, in a tile of 960 by 960 um, 0.920 mm2 against the specification's 1.0 mm2. Each spiral is drawn in place with its shield, and its leads are ports named after the spiral's net, L1_LA and L1_LB for L1 and so on for L2, L3 and LOUT. Each shield's tie strip carries VSS pins of its own, which signoff takes as joined by the level above. The schematic is one inductor2 for each spiral with its cell's values, so signoff's LVS finds four devices, and its extraction comes from `make extracted` as the section Netlists of cells with spirals describes.

The export step then runs the project's fill step, lib/fill.py, over the tile. It fills Metal1 with 4.2 um squares on a 5 um pitch and TopMetal1 and TopMetal2 with 7 um squares on a 10 um pitch, outside the keep-outs, so that they keep out of the spirals and their shields. It fills Metal2 to Metal5 with 3.8 um squares on a 5 um pitch, and Activ with 3.4 um squares each crossed by a GatPoly:filler bar, everywhere but within 3 um of TopMetal1 and TopMetal2, inside IND too. The two-turn spirals take so much of the tile that the fill must reach inside IND for these layers, and the 3 um clearance keeps it from under the turns. signoff checks the tile with density = true, and every density rule passes.

| layer | density | rule |
|---|---|---|
| Activ | 38.27 % | 35 % to 55 % (AFil.g), 25 % in any 800 um window (AFil.g2) |
| GatPoly | 18.53 % | at least 15 % (GFil.g) |
| Metal1 | 45.27 % | 35 % to 60 % (M1.j, M1.k) |
| Metal2 to Metal5 | 48.84 % | 35 % to 60 % (Mn.j, Mn.k), 25 % in any 800 um window (MnFil.h) |
| TopMetal1 | 30.30 % | 25 % to 70 % (TM1.c, TM1.d) |
| TopMetal2 | 30.57 % | 25 % to 70 % (TM2.c, TM2.d) |

The densities and the area come from the run of .ci/run on a clean clone at commit 3956abb, where signoff's drc, lvs and pex pass on pfd_floorplan.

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

In the gate sweep of that run at tt, the capacitance stays within 4 % of its smallest value, 0.57 pF, from 0.2 V below VVAR to 0.1 V above it. Further below, the channel inverts. Above, the surface starts to accumulate, and at 0.3 V above VVAR the capacitance has risen by accum_pct. In the divider tile at tt, VARG carries 0.36 V at 2.4 GHz and 0.25 V at 4.8 GHz (runs/divide.txt), so its positive peak reaches at most 0.31 V above VVAR, into the start of that rise, and the tile divides with it.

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

## Capacitor, resistor and trim benches

Three benches measure the extracted passive cells at the library's three corners. Their rows are the project's own and carry no limit.

| bench | what it does | figures |
|---|---|---|
| cap (benches/cap.sp) | drives each capacitor cell's PLUS with 1 V AC at 2.4 GHz, MINUS at VSS, and takes C = Im(Y) / w and Q = Im(Y) / Re(Y) | NAME_pf and NAME_q for c1, c2, cdc1, cdc2, cout, bypass and vbg |
| res (benches/res.sp) | puts 0.1 V across each resistor cell, its body at VSS, and divides by the current | rbias_kohm, replica_kohm, gate_feed_kohm |
| trim (benches/trim.sp) | holds VARG at 0 V DC with 1 V AC at 2.4 GHz and sets each code 0 to 7 on TRIM0 to TRIM2 | c0_pf to c7_pf, q0 to q7, step_largest_ff and step_smallest_ff between neighbouring codes, and steps_monotonic, 1 when every code lies above the one before |

These figures come from `signoff sim signoff/primitives.toml` (runs/passives.txt), for the capacitors at commit 4df8785 and for the resistors and the trim bank at commit 6b0e000.

| cell | sized | tt | ss_cold | ff_hot | Q at tt |
|---|---|---|---|---|---|
| cap_c1 | 1.598 pF | 1.604 pF | 1.763 pF | 1.445 pF | 758 |
| cap_c2 | 0.708 pF | 0.712 pF | 0.783 pF | 0.642 pF | 1714 |
| cap_cdc1 | 1.237 pF | 1.243 pF | 1.366 pF | 1.120 pF | 980 |
| cap_cdc2 | 0.100 pF | 0.102 pF | 0.111 pF | 0.092 pF | 12263 |
| cap_cout | 3.688 pF | 3.698 pF | 4.065 pF | 3.331 pF | 328 |
| cap_vbg | 1.000 pF | 1.005 pF | 1.105 pF | 0.906 pF | 1212 |
| cap_bypass | 30.43 pF | 30.48 pF | 33.51 pF | 27.44 pF | 159 |
| res_rbias | 10.0 kOhm | 10.00 kOhm | 10.89 kOhm | 9.11 kOhm | |
| res_replica, res_gate_feed | 178 kOhm | 178.0 kOhm | 193.9 kOhm | 162.0 kOhm | |

The extracted capacitors lie 0.2 % to 1.6 % above their sized values, by the wiring that Magic adds. A capacitor's Q comes from the 55 mOhm that the kit's cap_cmim model puts in series with each device, so a larger device has the lower Q. The corners take the kit's wcs and bcs libraries, 10 % on the MIM capacitance and an rppd sheet of 286 and 234 Ohm, at the corner's temperature.

| trim_bank | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 0 | 0.101 pF | 0.104 pF | 0.098 pF |
| code 7 | 0.358 pF | 0.392 pF | 0.324 pF |
| step, smallest to largest | 36.4 to 37.3 fF | 40.9 to 41.8 fF | 31.9 to 32.8 fF |
| Q at code 1 and code 7 | 107 and 40.6 | 98.6 and 39.0 | 106 and 40.5 |
| steps_monotonic | 1 | 1 | 1 |

With its switch off a unit sits in series with the switch's drain and the bottom plate's capacitance to the substrate, so code 0 is not zero and a step is less than the unit's 50 fF. The extracted bank reads 30 fF more than the schematic at code 0 and 9 fF more at code 7, because the bottom plates' capacitance to the substrate adds to each off switch's. Its steps at tt lie 6 % to 8 % below the schematic's 39.6 to 40.2 fF. The schematic tile simulates the schematic bank until the tile is laid out. The switches' on-resistance sets Q, 40.6 at code 7 at tt against the 31.9 that the sizing code's budget takes at ss, 85 C and 1.14 V.

`make test` holds one figure of each bench to a hand calculation on the schematic at tt (tests/passive_benches.test). cap_bypass is held within 2 % to the area and perimeter of its four units with the specific capacitances of the SG13G2 Process Specification, section 2.12 (1.5 fF/um2 and 40 aF/um), 30.428 pF by hand against 30.427 pF. res_replica is held within 3 % to its squares, the sheet of 260 Ohm, the 6 nm width offset and the 35 Ohm um heads of section 2.8, 180.10 kOhm by hand against 178.00 kOhm, where the kit's model widens the bar by 6 nm more. The trim step from code 0 to code 1 is held within 3 % to Cu^2 / (Cu + Coff), with Cu from its plate and Coff from a second ngspice run of the off switch alone, 13.11 fF, which gives 39.61 fF by hand against 39.57 fF. The same test runs the trim bench on banks of ideal parts, so that its largest and smallest steps and its monotonic flag are checked with the steps in both orders, with a falling step and with a step of zero.

## The divider tile

The tile pfd is the whole divider. It is held to its schematic until it is laid out, so every figure below comes from the schematic netlists with the kit's device models and the spiral model inductor2.

### Ports

| pin | kind | function |
|---|---|---|
| CLK | input | 4.8 GHz pump, rail-to-rail square or sine about VDD/2 |
| VDD | supply, 1.2 V | clock buffer, varactor bias and M3's gate bias |
| VDCIN | supply, 1.2 V | driver, which the threshold bench sweeps |
| VDDO | supply, 1.2 V | output stage |
| VSS | ground | the only ground |
| TRIM0, TRIM1, TRIM2 | input | trim code, TRIM0 the least significant bit, at VSS or VDD |
| OUT | output | 2.4 GHz output, loaded in every bench by 50 fF |

DRV, CIN, CORE and VARG are nets of the top cell, so that the benches can probe them.

### Blocks

Each block is a netlist under netlists/ with the name of its subcircuit. The tile's netlist pfd.spice includes its blocks, and each block includes its parts.

| block | netlist | devices |
|---|---|---|
| clock buffer | clock_buffer | four inverters of sg13_lv_nmos and sg13_lv_pmos, 0.13 um long. NMOS 2, 6, 16 and 32 um, PMOS twice that, so the first stage is inv_2x1 |
| driver | driver | M1, sg13_lv_pmos 40 um in 16 fingers from DRV to VDCIN. M2, sg13_lv_nmos 16 um in 8 fingers from DRV to VSS |
| Cdc1 | cap_cdc1 | one cap_cmim of 28.66 um square, 1.237 pF, from DRV to CIN |
| core | core | spiral_l1 with cap_c1 (32.58 um, 1.598 pF) from CIN to CORE, spiral_l2 with cap_c2 (21.67 um, 0.708 pF) from CORE to VSS, spiral_l3 from CORE to VARG, varactor_c3 from VARG to VVAR with its well at VVAR, and the trim bank |
| trim bank | trim_bank | seven cap_cmim units of 5.72 um square, 50 fF each, from VARG in groups of 1, 2 and 4, each group to VSS through an sg13_lv_nmos switch of 20 um a unit (20, 40 and 80 um) with its gate on TRIM0, TRIM1 or TRIM2 |
| varactor bias | varactor_bias | a diode-connected sg13_lv_pmos of 120 um by 0.5 um in 60 fingers, its well at its source VVAR, fed from VDD by res_replica (178 kOhm), and cap_bypass (30.4 pF) from VVAR to VSS |
| output stage | output_stage | cap_cdc2 (0.1 pF) from VARG to M3's gate, res_rbias (10 kOhm) from the gate bias VBG, M4 (sg13_lv_nmos 2 um by 0.13 um, diode-connected) at VBG fed from VDD by res_gate_feed (178 kOhm), cap_vbg (1.0 pF) from VBG to VSS, M3 (sg13_lv_nmos 16 um by 0.13 um in 8 fingers) from OUT to VSS, and spiral_lout with cap_cout (3.71 pF) from OUT to VDDO |

The switches of the driver are small, because the core's threshold is low. The clock buffer's last stage is larger than the switches, so that VG still swings rail to rail at ss_hot and 1.14 V. With a last stage of half that size, VG reached only 1.05 V there and the pump current stopped rising above VDCIN = 0.9 V.

The replica runs at a low current density, about 5 uA in 120 um, where its VSG follows the varactor's threshold. VVAR is 0.307 V at tt, 0.400 V at ss_cold, 0.298 V at ss_hot, 0.313 V at ff_cold and 0.211 V at ff_hot. It sits 50 to 70 mV under the bias that the cv bench chooses at each corner.

M4 is one of M3's fingers, so M3 mirrors its current eight times over. VBG follows the NMOS threshold, from 0.363 V at ff_hot to 0.533 V at ss_cold at 1.2 V, and M3 idles at 44 uA at ss_cold and 1.14 V up to 95 uA at ff_hot and 1.26 V (runs/gate_bias.txt). An earlier fixed divider held VBG at 0.42 V at every corner, which left M3 at 0.6 uA at ss_cold and 1.14 V. There OUT's divided tone grew only slowly above the core's onset, and OUT read -63.1 dBV at 0.9 times the threshold against the -70 dBV of the row threshold_below_cold (runs/cold_crossing.txt). cap_vbg holds VBG at DC. Without it, the signal current through res_rbias reaches M4, whose diode rectifies it and pulls VBG down at full output.

The trim switch's width follows from the loss that it adds to Z3, a budget of the sizing code (see Sizing).

## Sizing

sizing/size.tcl computes the core's capacitors from inductor2 at each spiral's drawn w, s, d and nr_r, sizes the other capacitors, the bias resistors, the trim switch and the straps of Z3, and writes sizing/out/sizes.spice, which the netlists and the geometry files of those cells follow. `make` runs it into build/sizing, and signoff's rebuilt check holds the committed file equal to it. After a change to a spiral's geometry file, to sizing/inductor.tcl, to sizing/passives.tcl, to sizing/straps.tcl or to runs/strapsweep.txt, run `make commit-sizes` and set the netlists and geometry files to the new sizes. `make test` compares each of them with sizing/out/sizes.spice.

### The divider paper's output tank

The script first reproduces equations (5) and (7) of the divider paper for its output tank (L = 1.1 nH, C = 4 pF, QL = 19.23, QC = 431.7).

| figure | sizing code | paper |
|---|---|---|
| centre | 2.401 GHz | 2.40 GHz |
| 3 dB band | 2.3367 to 2.4670 GHz | 2.337 to 2.467 GHz |
| F of equation (7) | 28.82 dB | 28.91 dB |

Equation (7) itself gives 28.82 dB for those Q values, and `make test` holds F to that hand calculation.

### Core capacitors

Each spiral is inductor2's pi network at the spiral's drawn w, s, d and nr_r. The conditions of the divider paper give the capacitors in turn.

| capacitor | condition | value | MIM plate |
|---|---|---|---|
| C1 | Z1 open at 2.4 GHz | 1.598 pF | 32.58 um |
| C2 | Z2 open at 4.8 GHz, counting the spirals' shunts at CORE | 0.708 pF | 21.67 um |
| C3 at VARG | Z2 + Z3 in series resonance at 2.4 GHz | 0.952 pF | the varactor, the trim bank and M3's input |
| Cdc1 | Cdc1 + Z1 + Z3 in series resonance at 4.8 GHz | 1.237 pF | 28.66 um |
| Cout | the output tank at 2.4 GHz, less the 50 fF load and M3's drain (8.7 fF) | 3.688 pF | 49.53 um |

A value over 5625 um2 of plate, the largest MIM device (SG13G2 Layout Rules, MIM.g), becomes an array of equal plates. None of these needs one.

### Other passive parts

sizing/passives.tcl sizes the parts that the four conditions do not set. Each MIM value becomes square plates as above, and each resistor becomes the fewest rppd bars of 0.5 um, the narrowest (Rppd.a), that are at most 60 um long. The resistance of a bar is the kit's typical sheet of 260 Ohm over its squares plus 35 Ohm um over its width at each head. The kit's model widens a bar by 12 nm, 6 nm in its subcircuit and 6 nm in its model card, and the sizing takes both.

| part | value | why | drawn |
|---|---|---|---|
| Cdc2 | 0.1 pF | with Rbias it passes everything above 159 MHz | one plate of 8.11 um |
| cap_vbg | 1.0 pF | 66 Ohm at 2.4 GHz, under 1 % of Rbias | one plate of 25.765 um |
| VVAR bypass | 30.43 pF | ten times the varactor's largest capacitance at the low cap corner (0.9 times typical), taking the varactor as its gate area of 150 um2 times the oxide capacitance of the thinnest PMOS corner, 2.738 pF | four plates of 71.16 um, the side rounded up |
| trim unit | 50 fF | one step moves C3 by about 5 % | a plate of 5.72 um |
| Rbias | 10 kOhm | the divider paper, Table III | one bar of 19.415 um |
| replica and gate bias feeds | 178 kOhm | about 4 uA from VDD into each diode at 1.2 V | six bars of 58.145 um |

The kit's own MOS model reaches about 0.7 of the varactor's gate area times its oxide capacitance (the cv bench), so the bypass holds more than ten times with margin.

The trim switch is sized by its loss. With all seven units on, the bank carries the share x = 7 Cu / (C3 + 3 Cu) of the capacitive current at VARG, 0.306 with C3 from condition 4. A unit whose switch has resistance R has Q = 1 / (w R Cu), and adds x / Q to the tank's loss, against 1 / Q of L3. The sizing code allows the switches 20 % of L3's loss, with L3's Q of 18.07 at 2.4 GHz from its model and the switch's on-resistance at ss, 85 C and 1.14 V, its highest at the locked corners, 41.63 Ohm for 20 um (an ngspice operating point at 10 mV, which `make test` runs again). That needs 17.36 um a unit, and the fewest even fingers of 2.5 um that give it are 8, 20 um, for a loss of 0.174 of L3's. A wider switch would add off capacitance, which holds the smallest code above zero and shrinks the steps.

### Straps of Z3

Z3 holds two straps in series with L3, strap_z3_core at CORE and strap_z3_varg at the varactor's gate spine. Division stops once the varactor branch carries r_stop of added series resistance, which the strapsweep bench measures at each corner. sizing/straps.tcl reads r_stop of every corner that runs/strapsweep.txt holds, and refuses a record with no corner or with a line that it cannot read. It sizes the pair to at most a quarter of the least r_stop at the maximum resistances. The maximum via resistances are about twice the typical ones, so a pair sized at typical values would keep only about half of that margin (finding R9 of the design review).

The resistance of a strap is the sum over its via layers of one cut's resistance over the count of cuts, plus TopMetal2's sheet resistance times the run's length over its width.

| value | typical | maximum |
|---|---|---|
| Via1 to Via4, one cut | 9 Ohm | 20 Ohm |
| TopVia1, one cut | 2.2 Ohm | 4 Ohm |
| TopVia2, one cut | 1.1 Ohm | 2.2 Ohm |
| TopMetal2 sheet | 11 mOhm | 14.5 mOhm |

The cut resistances come from the SG13G2 Process Specification, section 2.14, and the sheet from section 2.13. Both straps take L3's trace width, 12 um, and a 20 um run. The height is the smallest in whole rows of TopVia2, the coarsest array, at which the pair meets the limit with every via layer filled to the footprint. runs/strapsweep.txt holds the strapsweep bench on the schematic at each corner, at commit 4df8785 with the two-turn spirals. The least r_stop is 1.8108 Ohm at ss_cold, so the pair may take 0.4527 Ohm. Six rows of TopVia2, a height of 11.7 um, give the values below, which the sizing log of `make sizes` prints.

| strap | Via1 | Via2 | Via3 | Via4 | TopVia1 | TopVia2 | typical | maximum |
|---|---|---|---|---|---|---|---|---|
| strap_z3_core | 600 | 600 | 600 | 600 | 169 | 36 | 0.122 Ohm | 0.242 Ohm |
| strap_z3_varg | 0 | 0 | 600 | 600 | 169 | 36 | 0.092 Ohm | 0.176 Ohm |
| pair | | | | | | | 0.214 Ohm | 0.418 Ohm |

At the maximum values the least r_stop is 4.33 times the pair. The strap rule reads 0.419 Ohm on the built pair (`make rules` at commit 31be34f), a little more than the sizing code, because it measures the run from the edge of the TopVia2 cuts, 20.5 um, where the sizing code takes the 20 um beyond the footprint.

| corner | r_stop | r_stop over 0.419 Ohm |
|---|---|---|
| tt | 2.83 Ohm | 6.7 |
| ss_cold | 1.81 Ohm | 4.3 |
| ss_hot | 1.94 Ohm | 4.6 |
| ff_cold | 4.25 Ohm | 10.1 |
| ff_hot | 3.96 Ohm | 9.5 |

With the earlier spirals of two and a half turns, r_stop read 5.13 Ohm at tt and 4.00 Ohm at ss_hot, the least (commit 8960cba). The two-turn spirals lower it, and the straps were sized again for them.

The goal strap_margin of signoff/pfd.toml asks for at least 2 at tt, and it is judged once the tile is laid out with both straps in it. Until then `make strap-margin` holds the two strap cells to the same limit (see Straps under Layout rules of the project).

### Budgets

sizing/budgets.tcl runs the budgets of the plan. `make budgets` writes build/sizing/budgets.txt, and .ci/run runs it. The drive and oxide budgets read the runs recorded in runs/. The trim budget runs benches/core.sp at each locked corner, and the residue budget simulates the output stage, each for a few seconds. A simulation fails its budget when ngspice exits non-zero or its log holds an error line, a singular matrix, a timestep too small or an aborted simulation, since ngspice can print figures after each of these. sizing/out/budgets.txt is its output from the divide records in runs/ made at commit a50ead2 with the trim controller, and `make commit-budgets` copies a new table there. Every budget holds there. The least margins are the trim at ff_cold, 14 MHz off 2.4 GHz against half a step of 14.2 MHz, and the residue at ff_cold, 23.57 dB against 20 dB. The trim at ff_cold has almost no margin left, so a change that moves f_out there by a megahertz needs the trim step or the range looked at again.

| budget | what it holds |
|---|---|
| conditions | the four resonance conditions at trim code 4, with the capacitance that an AC run at tt finds at VARG, each within 5 % of its frequency |
| trim | at each locked corner, the code whose f_out, the peak of CORE's impedance, lies nearest 2.4 GHz is within half a step of it, and the pump path's dip at that code lies from 4.56 to 5.04 GHz, so that Z2 is still open at 4.8 GHz |
| residue | at each corner, the output stage alone, driven at VARG by the two tones that the divide bench measured there, with their measured phase, gives at least 20 dB of 2.4 GHz over 4.8 GHz at OUT |
| drive | at ss_hot and 1.14 V, the pump current that the driver delivers at VDCIN = vdd is at least 1.2 times the threshold current |
| oxide | at ff_cold and 1.26 V, the largest drive, oxide_v of the divide bench is at most 1.65 V |

The residue budget's sources are ideal, since it is a study of the output stage outside the tile.

## Trim controller

controller/trim_controller.v chooses the trim code. It counts OUT's rising edges in windows of WINDOW pump cycles, and a code divides when a window holds WINDOW/2 edges, plus or minus 1. It scans the codes outward from code 4, in the order 4, 3, 5, 2, 6, 1, 7, 0, so that each code starts on the oscillation that its neighbour left.

For each code it waits up to SETTLE pump cycles and then counts one window for the code's verdict. The settle ends early only when a complete window inside it has ended with a dividing count. Before the subharmonic builds up, M3 passes the pump to OUT and gives one edge a pump cycle, so a settle that ended on a count of edges alone would end too soon and reject a code that starts slowly.

After the scan it takes the middle code of the longest run of dividing codes. On a tie it takes the lower run, and in a run of even length the middle code nearer code 4. It applies that code, waits a full settle and counts once more. A code can pass the scan on its neighbour's oscillation and then die, so when that final count misses, the controller drops the code and chooses again from the remaining dividing codes, each with a full settle and a final count. DONE rises when a final count passes or no code is left. FAIL rises with DONE only when no code is left, and code 4 is then held.

| port | direction | function |
|---|---|---|
| pump | input | the pump clock, on whose rising edge the scan moves |
| out | input | OUT as a logic signal, whose rising edges a Gray-code counter counts. Two flops bring the count into the pump's domain |
| reset | input | high holds code 4 with DONE and FAIL low, and the scan starts again from code 4 when it falls. Hold reset high for at least 33 us after VDD reaches its level. That is five time constants of res_replica into cap_bypass at ss_cold, each 6.5 us with the values of the capacitor and resistor benches, so that VVAR has settled. A scan that starts before VVAR has settled can end with FAIL and no division at ss_cold and ss_hot. A shorter wait is safe only where a run of your own shows VVAR settled by then at the slowest corner |
| trim0, trim1, trim2 | output | the trim code, trim0 the least significant bit |
| done | output | high once a code has passed its final count or no code is left |
| fail | output | high with done when no code is left |

| parameter | default | meaning |
|---|---|---|
| SETTLE | 192 | the longest settle of a code, in pump cycles |
| WINDOW | 96 | the counting window, in pump cycles |

Eight scanned codes and at most eight final counts bound the scan and the choice to 16 times SETTLE + WINDOW pump cycles. `make` builds build/controller/trim_controller.so with ngspice's vlnggen script, which runs Verilator and g++ with the default parameters, and the divide bench loads it through d_cosim.

### The controller's tests

tests/controller.test runs the Icarus testbench tests/controller/trim_controller_test.v with SETTLE at 48 and WINDOW at 16. The testbench gives each code a rate of OUT edges a window, which may change a set number of pump cycles after the code is applied. The edges repeat every window, so that every complete window holds exactly that rate. The testbench records each code that the controller applies and checks the codes, DONE and FAIL of each case, and that DONE comes within the bound above.

| case | OUT | outcome |
|---|---|---|
| all_divide | every code divides | code 4 |
| only_0, only_7 | that code alone divides | that code |
| equal_runs | codes 1 to 3 and 5 to 7 divide | code 2, the middle of the lower run |
| even_below, even_above | codes 2 and 3, or 5 and 6, divide | code 3, or code 5 |
| none, residue_only | no edges, or an edge every pump cycle | FAIL with code 4 |
| leftover_dropped | code 5 divides, and code 2 divides only for 40 pump cycles after it is applied | code 2 is taken, misses its final count and is dropped, then code 5 |
| leftover_only | code 2 divides only for 40 pump cycles after it is applied | code 2 is dropped, then FAIL with code 4 |
| slow_start | code 4 gives an edge every pump cycle for 24 cycles and then divides | code 4 |
| two_over, one_over, one_under, two_under | every code gives WINDOW/2 + 2, + 1, - 1 or - 2 edges a window | FAIL, code 4, code 4, FAIL |
| reset_mid_scan | every code divides, and reset comes at code 5 | the scan starts again from code 4, then code 4 |

The same file runs the Verilator library in ngspice on a deck without the tile, where a behavioural source gives a 1 mV tone at 2.4 GHz at some codes only. This checks the library, the order of its ports and the bridges' thresholds. With code 6 alone it takes 6, with codes 1 and 2 it takes 2, and with none it raises FAIL and holds code 4. The file also holds the settle and window counts of the divide and threshold benches to SETTLE and WINDOW.

## Divider benches

signoff/pfd.toml signs off the tile. Its rows are the specification's, and until the tile is laid out signoff holds each to the schematic. Every bench loads OUT with 50 fF, drives CLK with a 0 to vdd square of 20 ps edges at 4.8 GHz, and scales the spirals' metal resistance to the corner (rscale of inductor2, from the kit's sheet corner and the temperature). The transient benches seed the core with white noise of 4.5 pA/sqrt(Hz) up to 50 GHz, a trnoise current of 1 uA RMS at 10 ps steps into CORE. They count time in pump cycles and measure a Fourier component by integrating OUT times a sine and a cosine over whole output cycles. vout_dbv and below_dbv give the peak amplitude of OUT's 2.4 GHz component in dB re 1 V, as the specification of the divider tile defines dBV, so an RMS reading of the same tone is 3 dB lower.

| bench | what it does | figures |
|---|---|---|
| divide | runs the trim controller from reset in one transient. The stop of the transient at DONE starts a measurement window of 96 pump cycles. Division needs 48 rising edges of OUT, plus or minus 1, in the window, a 2.4 GHz component of at least -60 dBV, DONE and no FAIL. On FAIL the bench prints division = 0 and its other figures from the same window | division, vout_dbv, residue_db, power_mw, oxide_v, trim_code, controller_fail, done_cycles, pump_rms_ma, varg_2g4_v, varg_4g8_v, varg_phase_deg |
| threshold | first runs a scan of its own at VDCIN = vdd, each code from the seed for 192 pump cycles of settle and a window of 96, and holds the code that the controller's rule takes from its verdicts. It then searches VDCIN from 0.3 V in steps of 0.15 V up to vdd, and halves the bracket until the pump currents on its two sides lie within 0.25 mA or 2 % of the upper one, whichever is less, in at most 16 runs. Each run settles 384 pump cycles, then needs 16 rising edges, plus or minus 1, in each of 8 windows of 32 pump cycles, and a 2.4 GHz component of at least -60 dBV averaged as a vector over the 8 windows with its phase referred to the pump | ith_rms_ma, vdcin_th, below_dbv, below_ratio, drive_ma, drive_ratio, trim_code, dividing_codes |
| nopump | holds CLK low at trim code 4 with the same seed and counts | vout_dbv |
| core | holds CLK low, so that M1 ties DRV to VDCIN, and runs AC at every code, code 4 last. It takes f_out as the peak of the impedance at CORE, in 1 MHz steps, and the pump path's resonance as the dip of V(DRV) over the current through Cdc1 | out_peak_ghz, in_dip_ghz, and both at each code |
| strapsweep | at tt and code 4, raises L3's series resistance by scaling R0 and R1 of its inductor2 instance, doubling from 2 and then halving the bracket to 5 %, in at most 12 runs, until division stops | r_stop_ohm |

The pump current is Cdc1's capacitance from the kit's model, at the corner's cap value, times the derivative of the voltage across it, RMS over the window. power_mw is vdd times the mean current of VDD and VDCIN, which feed the clock buffer, the driver and the two bias feeds. oxide_v is the largest gate-to-source, gate-to-drain or gate-to-bulk voltage of all seventeen MOS devices of the tile over the window, with the biases settled.

Below threshold the core amplifies the seed with a random sign from window to window, which the vector average takes away, while a divided tone keeps its phase. below_dbv is that average at a VDCIN set, by a secant search of at most four runs, to within 1 % of 0.9 times the threshold current. below_ratio gives the current reached. drive_ratio is the pump current at VDCIN = vdd over the threshold current. Once the core divides, the oscillation draws on the pump and the current no longer shows what the driver can deliver, so the bench takes drive_ma over pump cycles 8 to 24, before the subharmonic has grown, and reads 0 when OUT's 2.4 GHz component there has already passed -40 dBV.

In the divide bench the controller's pump and OUT reach it through XSPICE adc_bridge models, and its outputs drive TRIM0 to TRIM2, DONE and FAIL through dac_bridge models at 0 and vdd. OUT sits at VDDO and may swing only 30 mV, so it reaches its bridge through 100 fF and 100 kOhm to ground, which load it by about 100 kOhm at 2.4 GHz, and the bridge switches at 0.2 mV about zero. A source holds reset high for the first four pump cycles. The bridges, that network and the reset source are the bench's only ideal parts, and all lie outside the tile. The transient is long enough for the controller's bound, so that a run in which DONE never rose would end with division = 0.

The threshold bench scans the codes itself, since its search holds the code through runs below the threshold, where the controller would raise FAIL and hold code 4. tests/threshold.test runs its choice on planted verdicts. Each step of the threshold search prints OUT's 2.4 GHz component in its first and last window, so that you can tell a tone still growing from a steady one. It runs each code from the seed, so a code cannot pass on the oscillation of its neighbour as it can under the controller.

strapsweep cannot add a resistor inside the tile. It raises L3's own resistance and prints the resistance added at 2.4 GHz, from the model's ladder, which is the study of section III-C of the divider paper.

### Results

The divide figures come from `signoff sim signoff/pfd.toml divide` at commit a50ead2 (runs/divide.txt), with the trim controller in the loop. The threshold figures come from `signoff sim signoff/pfd.toml threshold` at commit 0995d26 (runs/threshold.txt). All are on the schematic with the two-turn spirals. The benches start from the DC operating point, so the figures hold with VVAR and VBG settled, not while they charge after power-up. The column sweep gives the code that the divide bench's own sweep chose in the record of runs/divide.txt at commit 0995d26, before the controller.

| corner | code | sweep | DONE after | vout_dbv | residue_db | power_mw | oxide_v | pump current |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 3 | 2313 cycles | -11.02 dBV | 30.79 dB | 6.32 mW | 1.277 V | 5.61 mA |
| ss_cold | 2 | 2 | 2505 cycles | -14.11 dBV | 25.73 dB | 5.62 mW | 1.325 V | 5.00 mA |
| ss_hot | 2 | 2 | 2505 cycles | -18.16 dBV | 24.81 dB | 5.14 mW | 1.286 V | 4.24 mA |
| ff_cold | 3 | 3 | 2025 cycles | -14.71 dBV | 22.98 dB | 7.56 mW | 1.270 V | 7.14 mA |
| ff_hot | 3 | 3 | 2025 cycles | -16.62 dBV | 23.70 dB | 7.05 mW | 1.253 V | 6.16 mA |

In the five mismatch samples at tt the controller chose code 3, as the sweep did, and the tile divides with vout_dbv from -11.46 to -10.59 dBV. At tt with vdd at 1.14 V and 1.26 V it chose code 3 and the tile divides with -12.52 and -9.69 dBV. At ff_cold and 1.26 V, the largest drive, it chose code 3, and oxide_v reads 1.329 V and power_mw 8.81 mW (runs/divide_ff_cold_1v26.txt, commit a50ead2).

| bench | corner | figure |
|---|---|---|
| threshold | tt | 0.884 mA RMS at VDCIN = 0.654 V at code 3, limit 12 mA |
| threshold | tt | below_dbv -95.7 dBV at 0.904 times the threshold current |
| threshold | tt | drive_ratio 6.39, the driver's 5.65 mA at VDCIN = 1.2 V over the threshold |
| threshold | ss_cold, vdd 1.14 V | 0.575 mA at VDCIN = 0.661 V at code 2, below_dbv -103.6 dBV at 0.907 times it, the row threshold_below_cold |
| threshold | ss_hot, vdd 1.14 V | 1.261 mA at VDCIN = 0.818 V at code 2, drive_ratio 2.87 (runs/threshold_ss_hot_1v14.txt) |
| core | tt | f_out 2.516, 2.477, 2.438, 2.402, 2.369, 2.337, 2.306 and 2.277 GHz at codes 0 to 7, pump path dip 4.799 GHz at code 0 to 4.709 GHz at code 7 (`signoff sim signoff/pfd.toml core` at commit 4df8785) |
| nopump | all | -112.7 dBV at tt, the highest, to -119.9 dBV at ss_hot (`signoff sim signoff/pfd.toml nopump` at commit 4df8785) |
| strapsweep | tt | r_stop_ohm 2.83 Ohm, against 0.8 Ohm in the divider paper (runs/strapsweep.txt) |

The seed's trnoise differs from run to run, so the noise-bound figures move between runs.

At ss_cold and 1.14 V the bench reads drive_ratio 0. The subharmonic has passed -40 dBV at OUT before pump cycle 24 there, so the bench cannot take the driver's current alone. The drive budget is judged at ss_hot and 1.14 V, where the ratio is lowest.

The pump current is nearly proportional to VDCIN only once M1 is well on. Below about 0.6 V at tt the current stays near 0.5 mA, which M2 and the crowbar current of the switches carry, so 0.9 times the threshold current lies at 0.97 times its VDCIN, not 0.9 times.

The MOS varactor makes the threshold low and r_stop high, since its capacitance moves about ten times faster with voltage than a junction's. The threshold is under a thirteenth of the limit at tt, and the driver reaches 2.87 times the threshold even at ss_hot and 1.14 V.

### Crossings

runs/crossings.txt, at commit 1cf4b51, runs the divide and core benches once, outside CI, at the ten crossings of the specification's ranges that signoff/crossings.toml adds, each with its five mismatch samples and both supply limits. It runs the threshold bench at the crossing of lowest output and at those with the fewest dividing codes. Every row that these benches feed is met wherever they ran, in every mismatch sample and at both supplies, and the study lists no miss. f_out and the dip in the table are at code 4, as the rows core_out and core_in take them. That study was made with the earlier spirals of two and a half turns and has not been run again on the two-turn spirals. It ran the divide bench's own sweep, which printed how many codes divided. The controller does not report that count, so runs/crossings.tcl now runs the threshold bench at the crossing of lowest output and at those where the controller chose the code farthest from code 4. It has not been run in that form.

| crossing | process, temperature, vdd, passives | chosen code | dividing codes | vout_dbv | residue_db | power_mw | oxide_v | f_out | dip | threshold | below_dbv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v14 | ss, -40 C, 1.14 V, wcs | 3 | 6 | -17.21 | 25.63 | 4.45 | 1.266 | 2.377 | 4.619 |  |  |
| ss_hot_1v14 | ss, 85 C, 1.14 V, wcs | 3 | 6 | -21.10 | 24.72 | 4.14 | 1.227 | 2.403 | 4.610 | 1.353 mA | -106.2 |
| ff_hot_1v14 | ff, 85 C, 1.14 V, bcs | 4 | 8 | -18.30 | 23.68 | 6.02 | 1.192 | 2.445 | 4.940 |  |  |
| ff_cold_1v26 | ff, -40 C, 1.26 V, bcs | 4 | 8 | -13.47 | 22.79 | 8.80 | 1.327 | 2.380 | 4.928 |  |  |
| ss_cold_bcs | ss, -40 C, 1.2 V, bcs | 4 | 8 | -17.69 | 23.19 | 5.70 | 1.310 | 2.433 | 4.946 |  |  |
| ss_hot_bcs | ss, 85 C, 1.2 V, bcs | 4 | 8 | -19.24 | 24.10 | 5.23 | 1.276 | 2.472 | 4.949 |  |  |
| ff_cold_wcs | ff, -40 C, 1.2 V, wcs | 2 | 5 | -10.33 | 25.39 | 7.23 | 1.279 | 2.327 | 4.601 | 0.647 mA | -104.1 |
| ff_hot_wcs | ff, 85 C, 1.2 V, wcs | 2 | 5 | -14.85 | 24.31 | 6.75 | 1.261 | 2.361 | 4.592 | 1.246 mA | -115.0 |
| sf | sf, 27 C, 1.2 V, typical | 3 | 7 | -11.80 | 30.39 | 6.04 | 1.276 | 2.393 | 4.760 |  |  |
| fs | fs, 27 C, 1.2 V, typical | 3 | 7 | -9.69 | 30.40 | 6.14 | 1.275 | 2.411 | 4.769 |  |  |

The tightest are the pump path's dip at ff_hot_wcs, 4.592 GHz against the lower limit of 4.56 GHz, and the oxide at ff_cold_wcs with vdd at 1.26 V, 1.384 V against 1.65 V. With wcs passives at ff only codes 0 to 4 divide, and the bench chooses code 2, which still has two dividing codes on each side. At the chosen code the dip lies from 4.628 GHz at ss_hot_1v14 and ff_hot_wcs to 4.949 GHz at ss_hot_bcs. At ff_hot_wcs and code 7, which does not divide there, the dip falls to 4.55 GHz, below the 4.56 GHz of the row core_in.

### Bench run times

The run times are the time from a run's deck to the end of its log in the run of .ci/run at commit 94cbea4, on a machine with eight cores, one ngspice thread a run. The tile holds 17 MOS devices, 16 MIM capacitors, 13 rppd resistors and the four spiral models, and its netlist is not merged.

| bench | runs | simulated time a run | time a run |
|---|---|---|---|
| divide | 12 (five corners, five mismatch samples, two supplies) | 9 transients of 288 pump cycles, 540 ns, before the controller | 42 to 45 s |
| threshold | 2 (tt, ss_cold at 1.14 V) | 8 transients of 288 pump cycles for the code, 13 of 640 and one of 24, 2.22 us | 166 to 178 s |
| nopump | 5 | 60 ns | 2.6 to 2.8 s |
| core | 1 | 16 AC sweeps | 0.7 s |
| strapsweep | 1 | 8 transients of 288 pump cycles, 480 ns | 40 s |
| fault varactor_quarter | divide on the patched copy | as divide | 43 s for the faults check |

With the controller the divide bench runs one transient to DONE and 96 pump cycles after it, 2409 pump cycles or 502 ns at tt and 2601 or 542 ns at ss_cold and ss_hot (runs/divide.txt, commit a50ead2). `signoff sim signoff/pfd.toml divide --corner tt --samples 0 --schematic` starts three runs on the eight-core machine. Run twice with nothing else running, it took 55 to 70 s a run with the bench's own sweep at commit 13d0c68, and 57 to 66 s a run with the controller, once on the uncommitted tree that became commit a50ead2 and once at that commit.

signoff's spec check of pfd took 221 s there, and the whole of .ci/run 343 s. With .ci/run held to two cores by `taskset -c 0,1` at the same commit, the spec check of pfd took 517 s, its faults check 126 s, and the whole of .ci/run 772 s, within the 60 minutes that CI allows. At commit 1cf4b51, with the capacitor, resistor and trim bank cells and their benches added, the same two-core run took 787 s in all, with 509 s for the spec check of pfd and 129 s for its faults check. At commit 2662493, with the guard and strap cells, the rules bench and the strap faults added, it took 940 s in all, with 575 s for the spec check of pfd and 210 s for its faults check. At commit d58acf1, with the two-turn spirals, their extraction and the parametric model, it took 1476 s in all, with 859 s for the spec check of pfd and 327 s for its faults check, while another run of .ci/run held the machine's other six cores.

## Studies in runs/

runs/ holds what the budgets read and the studies made outside CI. Each record's first line names the command and the commit.

| file | what it is |
|---|---|
| divide.txt | `signoff sim signoff/pfd.toml divide` at every corner, with mismatch and supply |
| divide_ff_cold_1v26.txt | the same at ff_cold and vdd = 1.26 V, for the oxide budget |
| threshold.txt | `signoff sim signoff/pfd.toml threshold` at tt and at ss_cold with vdd = 1.14 V, the corners of its rows |
| threshold_ss_hot_1v14.txt | the same at ss_hot and vdd = 1.14 V, for the drive budget |
| settle.txt | `tclsh runs/settle.tcl`, the threshold at tt with 384 and with 768 pump cycles of settle |
| pump_current.txt | `tclsh runs/pump_current.tcl`, the tile at tt and code 3 with a 0 V source in series with Cdc1 in a copy of its netlist, which compares the bench's pump current with the source's |
| gate_bias.txt | `tclsh runs/gate_bias.tcl`, VBG and M3's idle current at every corner and supply, with M4's current against a hand value from the feed's squares |
| cold_crossing.txt | `tclsh runs/cold_crossing.tcl`, the threshold at ss_cold and vdd = 1.14 V at code 4, with the bench's settle and windows and with twice them, before and after M4 |
| passives.txt | `signoff sim signoff/primitives.toml` of the benches cap, res and trim at their three corners |
| strapsweep.txt | `signoff sim signoff/pfd.toml strapsweep --corner CORNER --schematic` at each corner, the r_stop that the strap sizing reads |
| crossings.txt | `tclsh runs/crossings.tcl`, the divide and core benches at the ten crossings of signoff/crossings.toml and the threshold bench where division is weakest, with a summary line a crossing and every row that is not met |

runs/study.tcl puts the supply, the kit's corner libraries from signoff/pfd.limits.toml and the tile's netlists in front of a bench deck, as signoff does, with the same procedures as sizing/budgets.tcl, and runs it in build/study. Run a study again after a change to the tile, and record a bench again with the command on its first line.

## Layout rules of the project

checks/ holds KLayout Python scripts that read built GDS files and print a count. Each exits 0 when it ran, 2 when it could not, and with --strict 1 when the count is not 0. `make rules` runs the shield and inductor rules on every spiral and on the floorplan, the guard rule on every cell and the strap rule on the straps, and `make test` fails when any of them finds anything there.

The shield, guard and strap rules also run in signoff, as the command bench rules. signoff runs a command bench for one cell and only when the command reads that cell's extracted netlist, so the bench's cell is guard_nmos, and the guard rule reads its netlist for the bodies of its devices. The shield rule reads the extracted netlists of the spirals and the floorplan from build/extracted, the files that their extracted keys give signoff. Each rule reads the GDS of every cell that it judges, the shield rule the spirals and the floorplan, the guard rule every built cell and the strap rule both straps. The rows shield, guard and strap_vias of signoff/primitives.limits.toml judge the counts. In signoff/pfd.toml the same bench reads the tile's GDS, so it stops on the missing file and its rows wait for the tile's layout.

| script | figure | what it counts |
|---|---|---|
| checks/shield.py | shield_violations | an IND with no Metal1 shield, a shield that leaves open any part of IND outside the centre hole once slots of up to 5 um are closed, a shield that forms a closed loop, each layer of the kit's inductor exclusion and Activ under the turn metal, a shield piece not tied to a VSS label, a tie contact on Activ outside pSD, which makes an n+ tap instead of a p+ tie, and in the cell's extracted netlist each inductor2 whose shield terminal is not on VSS |
| checks/inductor.py | inductor_violations | an IND without the two IND:pin rectangles with LA and LB on one of its edges, an IND without the text inductor2 on TEXT, LA and LB not joined by the turns, the turns joined to anything else, a top-level LA or LB label on another net |
| checks/guard.py | guard_violations | an NMOS gate in no closed p+ tie ring, such a ring whose net carries no VSS label, a PMOS gate in no closed n+ tie ring of its own NWell, an n+ ring whose net carries no label, an NWell whose n+ rings are on a net other than VDD and that lies in no closed p+ ring on VSS, and with a netlist each NMOS whose body is not VSS and each PMOS whose body is not a port |
| checks/strap.py | strap_violations | each via layer of each placed strap with fewer cuts than the strap's geometry file asks for |

checks/inductor.py checks the marks that the kit's LVS deck reads before signoff runs it, on every spiral and on the floorplan. It judges a spiral that stands alone, so it does not run on tank_lout, whose LB lead joins the drain on purpose and which it would count as a spiral joined to another label. Its walk also takes Activ as one conductor across a gate, which would join a drain to its source. The layers of the inductor exclusion in checks/shield.py are those that the deck cuts out of an inductor's metal: GatPoly and GatPoly:filler, nSD, nBuLay, ThickGateOx, EmWind, EmWiHV, SalBlock, PolyRes, MIM, EXTBlock, RES, Activ:mask, the diode and ESD recognition layers and Substrate.

### Shields

You run the shield rule on cells with spirals, each with its extracted netlist:

    python3 checks/shield.py [--strict] --netlist NETLIST ... GDS...

The pattern comes from the GDS and the ground from the netlist. A shield's net is VSS only when Magic's connectivity joins it to VSS, and only the netlist shows that, so each file with IND needs the netlist whose .subckt is named after its top cell, with one inductor2 for each IND. The extraction step puts each inductor2's third terminal on the net of the spiral's shield (see Netlists of cells with spirals), and the rule counts each one that is not on VSS. A file with IND and no netlist, a netlist of a cell that no file holds, two netlists of one cell, and a netlist whose count of inductor2 is not the file's count of IND stop the rule, as a missing or unreadable netlist does.

The deck leaves Activ under an inductor's metal in, but the project keeps it out as well as the layers of the deck's exclusion, since diffusion under the turns adds the substrate's loss, and the plan keeps Activ and its fill under the gaps and in the centre.

Besides the Python tests on small shapes, tests/cases/shield holds planted cases, each a small spiral that the library draws from small.geom (2 um fingers and slots) or fine.geom (0.3 um fingers, 3.2 um slots) with one fault planted by a Magic script. tests/checks/test_planted.py builds each case in build/tests/planted as make builds a spiral cell, through the export step, the cut, Magic's extraction and the assembly, and runs the rule on its GDS and netlist.

| case | what is planted | shield_violations |
|---|---|---|
| clean | nothing | 0 |
| fine_clean | nothing, on the fine shield | 0 |
| gatpoly_under_turns | a 1 um square of GatPoly under the outer turn | 1 |
| activ_under_turns | a 1 um square of Activ under the outer turn | 1 |
| floating_shield | the VSS pins moved off the tie strip to a pad of their own outside IND | 2, the shield's Metal1 not tied to a VSS label in the GDS, and XL1's shield terminal on spiral_shield_1 in the netlist |
| fine_missing_finger | the right sector's middle finger of the fine shield erased | 1, 116.58 um2 open |
| closed_loop | the cut in the tie strip closed | 1 |

The same test runs the rule on the clean case with a missing netlist, no netlist, a netlist cut off before .ends, a netlist without its inductor2, a missing GDS and a GDS cut in half, and each stops the rule with exit 2.

### Layer table

All four scripts take the GDS layer numbers from one table in checks/layout.py, and `make test` holds that table to the kit's own layer map, sg13g2.lyp under $PDK_ROOT, layer by layer. A script that needs a layer which the GDS lacks stops with the layer's name and exits 2, so that a missing layer is never counted as zero. Two rules treat a missing layer as nothing drawn on it. In checks/shield.py a file without Metal1 has no shield, so each IND counts as a violation, and a file without a layer of the inductor exclusion has nothing of it under the turns. In checks/guard.py a file without GatPoly or Activ holds no device, and a device without the layers of its tie counts as outside a ring.

### Guard rings

You run the guard rule on any set of cells, optionally with the extracted netlist of one of them:

    python3 checks/guard.py [--strict] [--netlist NETLIST] GDS...

A device is a gate, GatPoly over Activ. A gate inside an NWell is a PMOS and any other gate an NMOS. The rule derives the ties as the SG13G2 Layout Rules do in section 4.2. A substrate tie is Activ under pSD in PWell, and a well tie is Activ in the NWell under the n+ implant, which is everywhere outside pSD and nSD:block. A ring is a tie polygon with a hole and at least one contact, and it holds the gates in its hole. The rule traces each ring's net from the diffusion through the contacts and vias up to TopMetal2, and reads the text and pin labels of every metal on that net. Where no closed ring holds a gate, the message says whether a tie round the gate is open or has no contact.

The netlist is a flat extraction whose one .subckt is named after the top cell of one of the GDS files. The rule reads the body, the fourth node, of each sg13_lv_nmos, sg13_hv_nmos, sg13_lv_pmos and sg13_hv_pmos in it. A netlist that names none of the files' top cells, that has no .subckt or that cannot be parsed stops the rule, as a missing or unreadable GDS file does.

### Straps

You run the strap rule on the files that hold straps:

    python3 checks/strap.py [--strict] [--cases FOLDER] GDS...

A strap is any cell of the files, the top cell or one placed in it, whose name has a geometry file of family strap in FOLDER, tests/cases unless you give one. The rule counts the cuts of each via layer in each placement, and adds up the straps' resistance over every placement in every file. It prints these lines after the violations.

| line | figure |
|---|---|
| strap_violations = N | via layers of all placements with fewer cuts than the geometry file asks for |
| strap_ohm = R | the straps' summed resistance at the maximum values, in ohm |

A strap's resistance is, for each via layer, one cut's resistance over the number of cuts drawn, plus TopMetal2's sheet resistance times the squares of the run. The run is the TopMetal2 beyond the TopVia2 cuts on the side where it reaches farthest, and its squares are its length over its mean width. The values come from the SG13G2 Process Specification, sections 2.13 and 2.14.

| resistance | typical | maximum |
|---|---|---|
| one cut of Via1, Via2, Via3 or Via4 | 9 ohm | 20 ohm |
| one cut of TopVia1 | 2.2 ohm | 4 ohm |
| one cut of TopVia2 | 1.1 ohm | 2.2 ohm |
| a square of TopMetal2 | 11 mohm | 14.5 mohm |

A strap with no cut drawn on a layer where its geometry file asks for cuts is open, and the rule stops without a resistance. It also stops when it finds no strap in any file.

`make strap-margin` runs the project's strap limit on the two built straps:

    python3 checks/strap_margin.py [--record FILE] [--cases FOLDER] GDS...

It reads each strap's strap_ohm from the strap rule on that strap's own file, and each corner's r_stop_ohm from the strap sweep record, runs/strapsweep.txt unless you give one. The limit is half the least r_stop, the goal strap_margin's bound of 2, and the rule holds the straps in series to it, since both lie in Z3. It prints the least r_stop with its corner, each strap's resistance, marked where it alone is over the limit, the sum with the limit, and a last line "strap_margin: met" or "strap_margin: over the limit". It exits 0 when met and 1 when over. It exits 2 on a missing or garbled record, a record line that it does not know, a corner given twice, a missing GDS file, a file given twice or a strap rule that cannot run. tests/checks/test_strap_margin.py holds it to planted straps of hand-calculated resistance, just within and just past the limit, with the least corner first and second.

The plan of the project set the strap's extracted resistance at typical values beside strap_ohm. No extraction gives it. signoff refuses to extract a strap cell, whose ports share a net, and Magic's own resistance extraction of a strap with both ports labelled ended in a segmentation fault. tests/checks/test_strap.py holds strap_ohm to a hand calculation of a two-layer strap instead.

## Faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, with a [[fault]] entry in signoff/primitives.toml or signoff/pfd.toml.

| fault | configuration | what it plants | must fail |
|---|---|---|---|
| spiral_spacing | primitives | the drawing code narrows the gap on the right of every outer turn to 1.9 um, below the reader | the kit's DRC, TM2.b |
| shield_removed | primitives | the spiral primitive draws no shield, in the spiral cells, the floorplan and the tank, and the build extracts the cells again | spec:shield, through the rules bench, which prints "no shield: no Metal1 in IND" |
| varactor_quarter | pfd | varactor_c3's schematic keeps 38 of its 150 fingers | spec:division, since the tile is held to its schematic. No code divides, so the controller raises FAIL and the divide bench prints division = 0 |
| strap_one_via | primitives | the strap primitive draws one cut on each via layer that its geometry file asks for, and so does the tank's via stack, which the same procedure paints | spec:strap_vias |
| strap_one_via_margin | pfd | the same patch | the command `make strap-margin`, which must print "strap_margin: over the limit". signoff takes no goal as a fault's check, so the project's own rule stands in for goals:strap_margin |

## Layout of the repository

| folder | contents |
|---|---|
| controller/ | the trim controller in Verilog |
| lib/ | the Magic Tcl library, namespace ranger, one family a file, the export step's GDS edits and fill in KLayout Python, and the spirals' extraction step |
| cells/ | one Tcl script a cell |
| tests/cases/ | one geometry file a cell, and broken files for the reader's tests under reader/, cap/ and trim/, the models' tests and a hand-made extracted floorplan under inductor/, the budgets' tests under budgets/, hand-made netlists for the layout rules' tests under rules/ and the shield rule's planted layouts under shield/ |
| tests/checks/ | Python tests of the layout rules, the planted shield cases, the export step and the turn metal cut |
| tests/controller/ | the trim controller's Icarus testbench |
| tests/faults/ | the planted faults |
| tests/misses | the listed misses of the tcltest files, each with its reason |
| tests/fixtures/ | inv_2x1's netlist as Magic extracted it, for the guard rule's tests |
| netlists/ | schematic subcircuits, written apart from the layout, one a cell or block |
| models/ | the parametric spiral model inductor2, generated by sizing/inductor.tcl |
| sizing/ | the spiral model generator, the divider's sizing code and budgets, and their output under out/ |
| runs/ | the runs that the budgets read and the studies made outside CI, each with the script that makes it |
| benches/ | ngspice decks and their figure scripts, for the primitives and for the tile |
| checks/ | the project's layout rules |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| lef/ | committed LEF views |
| doc/ | the design review table |

`make test` runs each test file under tests/ and prints one line "N passed, N failed". Besides the primitives' tests it holds the sizing code to the divider paper and to hand values (tests/sizing.test), the budgets' judgements, the trim step's neighbours and one residue run against a hand estimate (tests/budgets.test), the sizing of the passive parts against hand values and the trim switch's on-resistance against ngspice (tests/passives.test), the capacitor, resistor, trim bank and strap netlists and geometry files and the benches' Cdc1 against sizing/out/sizes.spice, the guarded groups' netlists against their geometry files and the tile's seventeen MOS devices that the divide bench lists (tests/netlists.test), the guard family's reader, ring and drawn groups (tests/guard.test), the strap family's reader, the cuts in the built straps, the strap resistance against a hand calculation and the strap sizing against hand values (tests/strap.test), the trim controller in Icarus, its Verilator library in ngspice and the benches' counts (tests/controller.test), the threshold bench's choice of trim code on planted verdicts (tests/threshold.test), the study scripts' reading of signoff sim's output and their choice of the weakest crossings (tests/study.test), the spiral model's layer stack, L, R, capacitances and shield resistance against hand values, its closed forms against the generator's summation and shield walk, its impedance in ngspice against Tcl's and the bench inductors' capacitance figure against a hand value (tests/inductor.test), the spirals' extracted netlists on made-up Magic netlists, on broken inputs and on the built spirals (tests/extract.test), one figure of each of the cap, res and trim benches against a hand calculation and the trim bench's steps on banks of ideal parts (tests/passive_benches.test), and the layout rules on planted layouts, with the layer table against the kit's (tests/checks/).
