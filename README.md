# ranger-halve

Ranger-halve is a current-driven parametric 2:1 frequency divider for IHP SG13G2 and the Magic Tcl library of layout primitives that draws it. A 4.8 GHz pump drives a clock buffer and a switch-pair driver, whose current pumps a passive three-tank core around an inversion-mode MOS varactor. Above a threshold current the core oscillates at exactly 2.4 GHz, half the pump frequency, and a class-B stage takes that subharmonic to the output. Everything runs from 1.2 V thin-oxide devices. The design follows "Design and Analysis of an On-chip Current-driven CMOS Parametric Frequency Divider" (Yan et al.), section III.

The primitives are meant to be reused. If you build resonators or run phase-noise experiments, you can draw MOS devices, inverters and varactor arrays of your own sizes from one geometry file each.

## What is built

The library is built in steps. This release holds the MOS family and the varactor family. The spirals, shields, straps, capacitors, resistors, the sizing code and the divider tile follow, and signoff/pending lists each part that is not built yet.

| cell | family | ports | what it is |
|---|---|---|---|
| nmos_8x2 | mos | D, G, S | sg13_lv_nmos, 8 fingers of 2 um by 0.13 um, a dummy at each end |
| pmos_8x4 | mos | D, G, S | sg13_lv_pmos, 8 fingers of 4 um by 0.13 um, a dummy at each end |
| inv_2x1 | inverter | A, Y, VDD, VSS | unit inverter of the clock buffer and the ring oscillator, 2 fingers of 1 um (N) and 2 um (P) |
| varactor_c3 | varactor | VARG, VVAR, VDD | inversion-mode sg13_lv_pmos array of 5 rows of 30 fingers, 2 um by 0.5 um |

Every device group sits inside a closed tie ring, a substrate tie around NMOS and an n-well tie around PMOS, so that each cell is clean on its own. In nmos_8x2 and pmos_8x4 the port S joins the sources, the body, the tie ring and both dummies. In inv_2x1 the NMOS ring is on VSS and the PMOS ring on VDD. In varactor_c3 the gates form VARG, the sources and drains form VVAR, and the ring ties the n-well to VDD. All ports are labelled on metal in the top cell.

## Tools

You need these tools on your PATH.

| tool | used for |
|---|---|
| Magic 8.3.613 or newer | drawing the cells, writing GDS and LEF, extraction |
| Netgen | LVS |
| KLayout with its Python module | the kit's DRC |
| ngspice 45 with OSDI | the benches |
| Tcl 8.6 with tcltest | the library and its tests |
| GNU make | the build |
| IHP SG13G2 open PDK | under `$PDK_ROOT` (default /opt/pdk) |
| signoff | the project's sign-off |

The build sets `PDK=ihp-sg13g2` for every tool it runs, whatever your shell's PDK names. Magic always starts with the kit's ihp-sg13g2.magicrc.

## Set-up

Run these two commands in a fresh clone.

    make
    make test

`make` draws every cell from its geometry file and writes build/mag, build/gds and build/lef. `make test` runs the project's own tests and ends with one line such as "72 passed, 0 failed".

## Sign-off

`make signoff` runs `signoff run signoff/primitives.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and nothing is signed off. CI (.ci/run) installs what it uses, runs `make`, `make test` and `make signoff`, prints signoff/pending and the time of each stage, and fails when signoff fails.

The committed LEF views under lef/ must equal the built ones. After a change to the drawing, run `make lef` and commit the result.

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

Every length is on the 5 nm grid. The 0.34 um finger is the smallest that holds a contact and a Via1 with their endcaps, and the upper limits keep every diffusion within the 20 um latch-up distance of its tie ring (rules LU.a and LU.b of the SG13G2 Layout Rules).

## Varactor C-V bench

The bench cv (benches/cv.sp) sweeps VVAR from 0 to 1.2 V in 10 mV steps with the gate at 0 V DC and the n-well at VDD, and measures the capacitance at VARG at 2.4 GHz. benches/cv.tcl then prints the tuning ratio, the largest and smallest capacitance, and the chosen bias. The chosen bias is the point of largest capacitance change over a pump swing of 0.1 V peak about it.

These figures come from `signoff run signoff/primitives.toml` on 2026-12-22, on the extracted varactor_c3.

| corner | tuning ratio | chosen bias | capacitance at the bias | largest capacitance |
|---|---|---|---|---|
| tt | 3.58 | 0.48 V | 1.13 pF | 1.79 pF |
| ss_cold | 3.58 | 0.56 V | 1.24 pF | 1.76 pF |
| ff_hot | 3.59 | 0.41 V | 1.14 pF | 1.82 pF |

The bias moves by 150 mV over the corners. This is why the plan takes VVAR from a replica that tracks the PMOS threshold rather than from a fixed divider.

## MOS and inverter benches

The bench mos (benches/mos.sp) measures the on-resistance of nmos_8x2 and pmos_8x4 fully on with 50 mV across them. The bench inverter (benches/inverter.sp) drives inv_2x1 at 4.8 GHz with 20 ps edges into four copies of itself, measures both delays at half the supply, and finds the switching point from a DC sweep. These rows are the project's own and carry no limit.

These figures come from the same run, on the extracted cells.

| corner | nmos_8x2 on-resistance | pmos_8x4 on-resistance | inv_2x1 fall delay | inv_2x1 rise delay | inv_2x1 switching point |
|---|---|---|---|---|---|
| tt | 43.2 Ohm | 64.7 Ohm | 33.4 ps | 34.9 ps | 0.617 V |
| ss_cold | 41.8 Ohm | 69.1 Ohm | 34.0 ps | 36.7 ps | 0.610 V |
| ff_hot | 47.3 Ohm | 54.4 Ohm | 33.4 ps | 29.6 ps | 0.623 V |

At full gate drive the NMOS on-resistance is lowest at ss_cold and highest at ff_hot, because at -40 C the mobility gain outweighs both the slow process and the higher threshold.

## Layout of the repository

| folder | contents |
|---|---|
| lib/ | the Magic Tcl library, namespace ranger, one family a file |
| cells/ | one Tcl script a cell |
| tests/cases/ | one geometry file a cell, and broken files for the reader's tests under reader/ |
| netlists/ | schematic subcircuits, written apart from the layout |
| benches/ | ngspice decks and their figure scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| lef/ | committed LEF views |
| doc/ | the design review table |
