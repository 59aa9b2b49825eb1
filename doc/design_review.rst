Design review findings
======================

This table keeps the ten findings of the design review of the plan, the three of its second reading, four of its probe of the spirals in signoff (R14 to R17) and the two that the project's own runs found (C1 and C2), in the project's words. Each row gives the case that fails without the fix, its severity, the fix in the plan or the reason for none, and the test or run that covers it. Where that test or run is not built yet, the row names the step of the plan that brings it, and signoff/pending holds it as an unbuilt item.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 0 to 1.2 V square wave gives at most 0.54 V RMS at its fundamental, while the divider paper's core needs 0.35 to 0.46 V RMS at its input at Q 16 to 12.5. With the paper's 60 Ohm loop the driver delivers about 9 mA against a threshold of 10 to 12 mA.
     - high
     - The sizing code closes a drive budget before any tile layout. The fundamental delivered at 1.14 V, ss_hot, with the switches' real on-resistance must be at least 1.2 times the need found by a schematic threshold run with the real varactor and inductor models. The threshold search stops at vdd.
     - The threshold bench at ss_hot and vdd = 1.14 V on the schematic tile, recorded in runs/threshold_ss_hot_1v14.txt at commit 6abd954, finds the threshold at 1.353 mA with VDCIN = 0.834 V at the chosen code 3. The driver delivers 3.63 mA at VDCIN = 1.14 V before the subharmonic grows, 2.68 times the threshold. sizing/budgets.tcl holds that ratio to at least 1.2, and .ci/run runs it. The threshold search stops at vdd.
   * - R2
     - A trim bank at CORE moves f_out by about 10 MHz per 100 fF but moves Z2's 4.8 GHz opening by 200 MHz, and cannot recentre the 9 % corner shift of C3.
     - high
     - The bank sits at VARG, in parallel with the varactor. VVAR comes from a replica that tracks the PMOS threshold. The switches' resistance is counted in the Z3 loss, and strapsweep runs with the bank in place.
     - The trim budget of sizing/budgets.tcl finds at every locked corner a code whose f_out lies within half a step of 2.4 GHz, with the pump path's dip from 4.607 to 4.934 GHz. VVAR comes from a diode-connected sg13_lv_pmos replica and reads 0.211 V at ff_hot to 0.400 V at ss_cold. The core bench prints f_out at codes 0, 4 and 7, and strapsweep runs with the bank in place. The cv bench's chosen bias on the extracted varactor_c3 is 0.37 V at tt, 0.45 V at ss_cold and 0.28 V at ff_hot, in the run of .ci/run at commit 38e0c3f.
   * - R3
     - Fed from CORE, M3's gate sees more 4.8 GHz than 2.4 GHz, and the residue is 17 to 19 dB at tt and 12 to 18 dB at ff.
     - high
     - M3 is fed from VARG, which gains 14 dB, and its gate load is counted in C3. The residue is budgeted from a two-tone simulation of M3 with the output tank at each cap corner. Cout gets switched units only if that budget fails.
     - The residue budget of sizing/budgets.tcl drives the output stage alone with the two tones and their phase that the divide bench measured at VARG at each corner, and finds 23.42 dB at ff_cold, the least. The divide bench's residue_db on the schematic tile is 22.84 dB at ff_cold, the least of the five corners (runs/divide.txt, commit 6abd954). Cout has no switched units.
   * - R4
     - With the spirals' IND areas and keep-outs left empty, a finished tile reaches about 29 % Activ against the 35 % global minimum, and the kit's fill macros fill only inside a seal ring.
     - high
     - The shield is GatPoly over high-resistance Activ fill and carries density under each spiral. The project runs its own fill step with denser metal fill outside the spirals, and checks a floorplan of the four spirals for density.
     - The Metal1 shields that the kit's LVS deck needs leave no Activ or GatPoly under the turns, so the fill step now puts Metal2 to Metal5, Activ and GatPoly fill inside IND as well, 3 um clear of the turn metal. signoff's DRC with density passes on pfd_floorplan, the four two-turn spirals in 480 um quadrants, with 0 density rules missed (`signoff run signoff/primitives.toml --only drc` at commit 8bd3c8a). The tile's own density check comes with the tile layout.
   * - R5
     - With M3 at 0.45 V bias and 1 to 1.2 V of pump, its gate reaches 1.7 to 1.9 V against the 1.65 V rating, and the varactor gate swings to about -1.3 V against VVAR.
     - medium
     - The locked row oxide holds divide.oxide_v to 1.65 V at every corner over every thin-oxide device. VVAR is chosen within it and M3 is fed from VARG.
     - The divide bench's oxide_v over all seventeen MOS devices of the schematic tile is 1.323 V at ss_cold, the largest of the five corners, and 1.327 V at ff_cold with vdd = 1.26 V, the largest drive, which sizing/budgets.tcl holds to 1.65 V (runs/divide.txt and runs/divide_ff_cold_1v26.txt, commit 6abd954).
   * - R6
     - Below threshold the core amplifies the noise seed by 1/(1 - I/Ith), and a pumped M3 adds gain, so a single Fourier amplitude crosses -60 dBV about 20 % below the true threshold.
     - medium
     - The threshold bench takes the pump-referenced vector average over K windows together with the edge count. OUT at 0.9 times the threshold must read -70 dBV or less, in the locked row threshold_below. The seed is stated.
     - The threshold bench takes the vector average over 8 windows of 32 pump cycles together with the edge count in each window, and prints below_dbv at 0.9 times the threshold current, found by a secant search on VDCIN. The search takes the code that the divide bench's scan chooses. At ss_hot and 1.14 V it reads -112.0 dBV at 0.901 times the threshold (runs/threshold_ss_hot_1v14.txt). A run with twice the settle count at tt moved the threshold by 0.00004 mA (runs/settle.txt, commit 52d1565). Finding C1 holds the cold crossing.
   * - R7
     - The controller's scan ends on a non-dividing code and raises DONE while the oscillation restarts, so division reads 0 at tt. With no dividing code DONE never rises and the failed measure voids the run.
     - medium
     - The scan runs outward from code 4. After it, the controller applies the chosen code, settles fully, counts again and then raises DONE in every outcome, with FAIL as a flag. The bench prints division = 0 on FAIL. OUT reaches its bridge AC-coupled with sub-millivolt thresholds.
     - controller/trim_controller.v scans outward from code 4, applies its choice, settles fully, counts again and raises DONE in every outcome, with FAIL as a flag. tests/controller.test runs the Icarus cases all_divide, only_0, only_7, equal_runs, even_below, even_above, none and residue_only, and three runs of the Verilator library in ngspice, one of them with no dividing code. The divide bench stops its transient at DONE and measures a fixed window of 96 pump cycles. Under the fault varactor_quarter the controller raised FAIL at all five corners and both supplies, and the bench printed division = 0 with every other figure, so that no run was voided (`signoff sim signoff/pfd.toml divide --schematic --samples 0` on a patched copy of the tree of commit a50ead2).
   * - R8
     - The tile has at least 44 PSP devices and the divide bench runs 550 ns or more, 17 times with the mismatch, supply and fault runs, which is over 42 minutes on two cores before DRC, LVS and extraction.
     - medium
     - The budget is kept as devices times simulated time for each bench, measured on the first extracted tile. Fingers are merged in the extracted netlist, a code's settle ends early by edge count, searches go coarse then fine, each fault names the one item it must fail, and .ci/run prints each stage's time.
     - .ci/run prints the time of each stage from this step on. The budget table in the datasheet comes with the tile.
   * - R9
     - Via1 to Via4 are 9 Ohm typical and 20 Ohm at most, so a strap sized to r_stop/2 at typical values reaches 1.05 r_stop at the maximum.
     - medium
     - strap_ohm uses the maximum sheet, contact and via resistances, and the strap is sized to r_stop/4 at typical values.
     - checks/strap.py sums strap_ohm at the maximum values, and tests/checks/test_strap.py holds it within 1 % to a hand calculation of a two-layer strap, which refuses half, twice and the typical value. The sizing code sizes the pair to a quarter of the least r_stop of the five corners at the maximum values, since a pair at r_stop/4 with typical values would reach about r_stop/2 at the maximum and leave the goal strap_margin under 2. With the two-turn spirals the built pair reads 0.419 Ohm against r_stop of 1.81 Ohm at ss_cold, the least, and 2.83 Ohm at tt (runs/strapsweep.txt, commit 4df8785). The goal itself is judged on the laid-out tile.
   * - R10
     - nopump's lone maximum of -60 dBV is met only by negative values, which signoff fails unless as_printed lists them. A TopMetal2 spacing fault written into a geometry file is refused by the reader, so no GDS is built and the catch is a crash.
     - medium
     - as_printed on the nopump and threshold benches. The spacing and strap faults are planted below the reader, in the drawing code or as an edit of the built GDS.
     - The reader's refusal is covered by tests/geometry.test, which feeds it a value just past each rule. The spacing fault, tests/faults/spiral_spacing.patch, narrows a gap in the drawing code and must fail signoff's DRC. signoff/pfd.toml gives the nopump bench as_printed for vout_dbv and the threshold bench for below_dbv.
   * - R11
     - The varactor's gates sit at 0 V DC and its n-well at VDD, so 1.2 V stands from gate to bulk before any signal. With 0.59 V of negative peak at VARG, which 1 V of pump at CORE gives, the gate-to-bulk voltage reaches 1.79 V against the 1.65 V rating.
     - high
     - The varactor gets its own well port VW, which the divider ties to VVAR, so that gate to bulk equals gate to channel. The sizing code closes an oxide budget at every corner before layout.
     - varactor_c3 has the well port VW, with a substrate tie ring on VSS round its well. The bench varactor_oxide drives the extracted cell with that swing, VVAR at 0.45 V and VW at VVAR. In the run of .ci/run at commit 38e0c3f it reads 1.04 V at tt, ss_cold and ff_hot, so the row varactor_oxide passes. With the well at VDD it read 1.79 V at commit 9d87efe. The oxide budget of sizing/budgets.tcl holds the divide bench's oxide_v at ff_cold and 1.26 V, 1.327 V, to 1.65 V.
   * - R12
     - A code can pass the scan on the oscillation left by its neighbour. If only code 4 divides and code 3 sits at 0.9 of its threshold, code 3 still counts W/2 edges for about 120 pump cycles, the longest run becomes 3 and 4, and a controller that takes 3 raises FAIL after its final count, although code 4 divides.
     - medium
     - When the final count misses, the controller drops that code and chooses again from the remaining dividing codes, each with a full settle and a final count. FAIL rises only when no code is left. In a run of even length it takes the middle code nearer code 4.
     - tests/controller.test runs the Icarus case leftover_dropped, where code 2 divides for 40 pump cycles after it is applied and so passes the scan, is taken, misses its final count and is dropped before code 5 is taken, and leftover_only, where dropping code 2 leaves no code and FAIL rises with code 4. The cases even_below and even_above hold the even run's middle nearer code 4.
   * - R13
     - Before the subharmonic builds up, M3 passes the pump to OUT, and the sub-millivolt bridge gives one edge a pump cycle. A settle that ends once W/2 edges are seen ends after W/2 cycles, and the next window counts about W edges, so a slow-starting code is rejected.
     - medium
     - The settle ends early only when a complete window of W pump cycles has ended with W/2 plus or minus 1 OUT edges.
     - tests/controller.test runs the Icarus case slow_start, where code 4 gives an OUT edge every pump cycle for 24 cycles and then divides, and the controller takes code 4. A copy of the controller that ended the settle on any complete window failed that case and no other. The cases one_over, one_under, two_over and two_under hold the window's bounds.
   * - R14
     - The kit's KLayout LVS deck, which signoff runs for a schematic that names inductor2, subtracts GatPoly, Activ, SalBlock, nSD and more from an inductor's metal. Over the GatPoly shield spiral_l1's core fell into 412 pieces and no device was found. Without a device the schematic was the lumped model, which signoff refuses as ideal elements.
     - high
     - A slotted Metal1 shield with nothing of the deck's exclusion under the turn metal, two turns with both leads on one side, the inductor2 text on the TEXT layer, IND pins with LA and LB at the IND edge, and a schematic of one inductor2 instance with the drawn w, s, d and nr_r.
     - signoff's lvs passes on all four spiral cells, and the deck reads back the drawn values exactly, for spiral_l1 w=12u s=2.5u d=283.7u nr_r=2 (`signoff run signoff/primitives.toml --only drc,lvs,lef` on the spiral branch at commit 38978aa). Schematics with d 4.8 % short, s 4 % wide or nr_r 3 failed it. signoff's lvs passes on pfd_floorplan with its four spirals as four inductor2 instances (the run of .ci/run on a clean clone at commit 3956abb). It passes on tank_lout too, spiral_lout with its LB lead on M3's drain, where the deck finds the spiral and the device (commit 6245be6). checks/shield.py counts any layer of the exclusion, and Activ, under the turn metal, and reads each cell's extracted netlist for a shield off VSS. Its planted cases in tests/cases/shield count GatPoly and Activ under the turns and a floating shield (tests/checks/test_planted.py).
   * - R15
     - The deck counts TopMetal2 pieces as turns and takes d from the core's outline, so only a two-turn spiral with its LB stub reads back its drawn values. A three-turn spiral read nr_r = 2 and d = 212 um against 3 and 183 um.
     - high
     - The spiral family draws exactly two turns, with LB back on TopMetal2 inside IND and no notch narrower than the trace or the gap. The four divider spirals keep their modified Wheeler inductance at two turns, with outer diameters of 336.7, 194.6, 329.4 and 224.1 um.
     - The reader refuses turns of 1.0, 2.5 and 3.0 (tests/geometry.test). signoff's lvs on each spiral cell compares the drawn w, s, d and nr_r, as for R14.
   * - R16
     - With the turns' capacitance inside the model and Magic run on a copy without turns, signoff's pex finds the project's netlist under half of Magic's capacitance. With no capacitance in the model, the schematic loses 0.15 to 0.35 pF a spiral.
     - high
     - One parametric subcircuit inductor2 in models/inductor2.spice, whose parameter cturns switches the turns' capacitance, on in the schematics. `make extracted` writes each spiral's netlist for signoff's extracted key from Magic on a copy with the turn metal inside IND removed, one inductor2 with cturns=0, and Magic's capacitance of the whole cell as two capacitors from LA and LB to VSS.
     - signoff's pex passes on all four spiral cells with those netlists, and its lvs ignores cturns (the run of .ci/run at commit fae9e76). The step now takes the turns' capacitance from a copy that holds only what lies inside each IND, so that it serves a cell of several spirals, and signoff's pex passes on pfd_floorplan with four instances (the run of .ci/run on a clean clone at commit 3956abb). On tank_lout, where LB shares the drain's net, signoff's pex passes too, and the bench tank puts its extracted resonance 8 % under the schematic's at every corner, against the plan's 3 %, because Magic gives the turns 9 % more capacitance than the model (commit 6245be6, a listed miss of make test). tests/inductor.test holds the model's L, R, turn capacitance and shield resistance to hand calculations, its closed forms to the generator's summation and shield walk, and its impedance in ngspice to Tcl's. tests/extract.test checks the netlists on made-up Magic netlists and on the built spirals.
   * - R17
     - With keep-outs the two-turn spirals take 0.414 mm2, 45 % of a 0.92 mm2 tile at w 12. With no Metal2 to Metal5 fill inside IND, Mn.j's 35 % needs 64 % coverage outside the spirals, against 49 % from the kit's fill pattern. The floorplan of the two-turn spirals missed 11 density rules (Activ 27.5 %, GatPoly 13.3 %, Metal2 to Metal5 30.6 %).
     - medium
     - The fill step puts Metal2 to Metal5, Activ and GatPoly fill inside IND too, 3 um clear of TopMetal1 and TopMetal2, so that nothing lies under the turns. Metal1 and the top metals keep out of the spirals and their shields.
     - signoff's DRC with density passes on pfd_floorplan with 0 density rules missed, in the run of .ci/run at commit d58acf1, and again with the four spirals as inductor2 and the shields' corner fingers (the run of .ci/run on a clean clone at commit 3956abb), where Metal2 to Metal5 read 48.84 % against Mn.k's 60 %. tests/checks/test_build.py holds the fill clear of a turn by the table's 3 um.
   * - C1
     - In the review's run of the threshold bench on the schematic at ss, -40 C, vdd 1.14 V, res and cap wcs, code 4, with the bench's earlier bracket of 0.25 mA, below_dbv read -59.8 dBV at 0.905 times the threshold against the -70 dBV of the row threshold_below. M3's gate sat at a fixed 0.40 V from an rppd divider, so M3 idled at 0.6 uA there against 42 uA at tt, and OUT's divided tone rose slowly above the core's onset.
     - high
     - A run with twice the settle and windows moved the threshold by 0.0001 mA and below_dbv by 0.02 dB, and each window's tone equalled the first, so the tone was steady and the onset at OUT soft, not still building up. M3's gate bias now comes from M4, a diode-connected copy of one of M3's fingers, so that M3 idles at 44 to 95 uA over every corner and supply. The row threshold_below_cold holds the same figure at ss_cold and vdd = 1.14 V.
     - runs/cold_crossing.txt, at commit aa2f6ba before the mend and at 52d1565 after, at code 4: -63.09 dBV at 0.904 times 0.794 mA before, -92.24 dBV at 0.907 times 0.667 mA after. runs/gate_bias.txt gives VBG and M3's idle current at every corner and supply. The threshold bench at the chosen code 3 reads -118.9 dBV at 0.907 times 0.608 mA (runs/threshold.txt, commit 6abd954). runs/crossings.txt, at commit 1cf4b51, runs the divide and core benches at the ten crossings of the specification's ranges and the threshold bench where division is weakest, and every row that they feed is met there.
   * - C2
     - Reset falls 30 ns after power-up, with VVAR near 0.1 V, and the scan fails at ss_cold and ss_hot.
     - high
     - The controller's port table gives the wait.
     - No bench starts from power-up.
