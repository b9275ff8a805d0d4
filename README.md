# clatchgen

clatchgen lays out SiGe HBT current-mode cells for IHP SG13G2 from each cell's SPICE schematic, the kit's rule values and the project's template, and it holds the resulting library: GDS, LEF, Liberty, Verilog and CDL. The library holds the CML buffers `clatch_buf_1` and `clatch_buf_2`, the ECL D-latches `clatch_latch_sym_1` and `clatch_latch_asym_1` with the level shift `clatch_lshift_1` that clocks them (see `doc/latches.rst`), and the Vref bias cell `clatch_vref_1`, which biases every tail of a block (see `doc/bias.rst`).

## Commands

Set up and build every cell and view:

    make library

Run the tests, the sign-off and print the open items:

    make test

`make library` creates `.venv` with the Python packages that the project imports (gdstk, PyYAML, klayout, pytest), writes the rule table to `build/rules/`, probes the table, writes the cells to `build/gds/` and `build/lef/`, the views to `build/lib/`, `build/verilog/` and `build/cdl/`, measures the cells' margins, checks their guard rings and checks the power budget. After a deliberate change, `make commit-views` copies the built views over the committed ones in `lef/`, `lib/`, `verilog/`, `cdl/`, `rules/`, `doc/reports/` and `doc/studies/`.

## How a cell is drawn

The generator reads the schematic and gives every device a role: differential pairs (two HBTs on one emitter net), with their level above the tail, tails (base on VREF), stack diodes (base on collector), followers (collector on VCC), loads (a resistor to VCC), and tail or sink resistors (a resistor to VEE). The HBTs stand in one row, mirrored about the cell's centre line, with the two halves of every pair at equal distances from it. The pairs nest outwards from the centre, the lowest level innermost. A single device (a tail, a stack diode) takes the centre or an end. Loads stand over their collectors inside the guard ring, and a resistor to VEE stands under its HBT on the tie row, or beside the ring where it is too long.

`clatchgen/route.py` then routes every net on Metal1 to Metal3 on a grid of half the pin pitch. A net that carries a tail's current is routed first and is as wide as the electromigration budget of the template asks (2.7 um of Metal1 and 1.35 um of Metal2 and Metal3 for 1 mA), with via arrays of as many cuts as the current needs. Base and pin connections are routed after it as narrow wires. The pins of a differential pair sit on the two tracks beside the centre line, end to end where there is room, so that true and complement run side by side as little as possible. When a net cannot be routed, the generator tries the row again with the single device at an end and then with wider gaps between the devices, and it refuses the cell with the net and the reason when four widenings do not help.

A cell with an HBT whose emitter drives VREF is a bias cell. Its reference devices carry no unit of tail and fit none of the roles above, so they stand in the row as single devices, and the generator sizes their wires from the currents that the cell's pin statement gives every device under `currents` (in mA, as `cells/clatch_vref_1.pins.yaml` does). A bias cell with a device whose current is not stated is refused, and so is a stated current in a cell that drives no VREF. A resistor whose w or l lies off the kit's 5 nm grid is refused, because it could not be drawn as stated.

## Toggle table

`make toggle` extracts both latches with `signoff extract` and runs `clatchgen toggle`, which wires two copies of each extracted latch as a master-slave divide-by-two, clocks it at L1 with a sine of 0.28 V peak to peak on each clock pin, and finds the highest clock frequency at which the output divides by exactly two over 32 clock cycles, by a bisection of eight steps between 10 and 202 GHz (0.75 GHz resolution). The settings stand in the `toggle` section of `template/cml.yaml`. The table goes to `build/toggle/toggle.csv`, and `make toggle` fails when `doc/reports/toggle.csv` differs from it.

## Bias cell

`clatch_vref_1` feeds VREF in every bench and in the fixture of signoff's logic checks, so every cell is biased by the library's own bias cell. `benches/bias.sp` runs it untrimmed and at both ends of its trim range (VREF_ADJ at VEE and at VEE + 1.7 V), each copy feeding one `clatch_buf_1` and one `clatch_buf_2`, and `signoff/headroom.toml` holds the trim ratios, the current on VREF_ADJ and every HBT's current against its stated one at both CI corners and over the sweep. `benches/trim.sp` feeds the level shift and both buffers, each in both input states, from a bias cell at each end of the trim range, and the row `trim_vce_max` holds every HBT of them and of the bias cell under 1.6 V at the same points. The swing and tail-current rows of the headroom bench hold the bias over the sweep (`doc/studies/sweep.rst`), but for `swing_low` in a latch holding against the opposite D with its clock from `clatch_lshift_1` (`doc/latches.rst`, section Headroom and swing), which stands on `signoff/pending`.

## Rule probes and margins

`make probe` draws every rule of the table whose kind the generator can draw, once at its value and once one 5 nm grid past it, into `build/probe/probe.gds`, and runs the kit's `run_drc.py --no_density --mp=2` on it once (about two minutes). Some rules have more drawings: each exact-size cut is drawn again with one side one grid short, each wide-line space again between two wide lines at half the space, and the Cnt.b1 array again two grids under. A rule passes when nothing fires at its value and, past it, the rule fires with nothing but the companions that `rules/kinds.csv` lists. Rules that are not probed take their reason from their kind or from `rules/not_probed.csv`. A rule with neither a probe nor a reason stops the run. The verdicts go to `build/probe/rule_probes.rst` and `.csv`, and every miss must stand in `signoff/pending` as `library:probe:RULE`, or `make probe` fails. To judge a report again without the deck, give it with `--report build/probe/drc/probe_clatch_probe_full.lyrdb`.

`make margins` measures, on each built cell without its npn13G2 devices, the least width, space and enclosure of the rules that the generator draws, and writes `build/reports/cell_margins.csv`. A margin of 0 nm means that the cell draws that rule at exactly its value. A negative margin stops the run, because the kit's deck does not see every such case: its M1.e, M1.f and the like miss two wide lines side by side (see the misses of the probe report), so `margins` measures that space itself. It also holds every Cont, Via1 to Via4 and TopVia1 cut outside the npn13G2 devices to its exact size in both directions, and stops naming the cell, the layer, the cut's place and its size, because the kit's deck does not see a Cont that is not square.

Signoff holds the committed `doc/reports/` copies equal to the fresh ones.

## Guard rings

Every npn13G2 of a cell must stand inside a closed ring of ptap1 (Activ and pSD, no NWell) that is covered by Metal1 and joined to the contacted ptap1 row under the VEE rail. `make guard` runs `clatchgen guard`, which reads each built GDS, finds the rings and the tie row from the drawn shapes alone, and checks them against the `guard` section of `template/cml.yaml` and the rule table. It writes one row per run (a ring side or the tie row) with its largest gap and furthest end distance to `build/reports/guard.csv`, and it fails on any violation, naming the cell, the run and the place in um.

| item | limit | taken from |
| --- | --- | --- |
| width of a ring side | at least 0.6 um | `guard.ring_width` |
| tie row | ptap1 under the VEE rail's Metal1 from 0.2 um inside one cell edge to 0.2 um inside the other | `guard.tie_inset` |
| space between neighbouring cuts of a line | at most 0.515 um, under Cnt.a plus twice Cnt.b | rule table |
| first cut of a line from the end of its run | at most 0.405 um, under Cnt.c plus Cnt.a plus Cnt.b | `guard.contact_end` |
| space across the run between lines of cuts, and from its sides | the same two limits | rule table and `guard.contact_end` |

Every run must be full of cuts: no gap along or across it and no end of it may leave room for one more cut, so a single missing cut or a missing line of cuts is found. A ring side runs over the corners to the ring's outer edge and ends where it meets the tie row. The tie row ends where its Activ ends. Both limits lie far inside the latch-up rules of the SG13G2 Layout Rules, section 7.2, where LU.d1 lets the Activ of a substrate tie reach 6 um past its Cont.

## Corner sweep

`make sweep` runs `signoff run signoff/sweep.toml --only spec` and then `clatchgen sweep`, which writes the study page `build/studies/sweep.rst` (committed as `doc/studies/sweep.rst`). The sweep takes the locked limits and the CI corners tt and slow, adds the nine corners that cross cornerHBT and cornerRES (each typical, bcs and wcs), and judges every row at 2.85 V and 3.15 V and at -40, 27, 125 and 150 C on the extracted cells and on the role prototypes of `benches/template/`. The page gives each row's worst point, the worst point inside the models' qualified range (-40 C to 125 C), every point outside a limit and a table of every point. A point that the run did not give stops `clatchgen sweep` rather than leaving a gap. The sweep runs in `make test` (about three minutes on eight cores; its stage time is printed), and signoff holds the committed page equal to the fresh one.

`make chain` runs five `clatch_buf_1` in a chain at tt, on the schematic and on the extracted netlist, and prints the mean stage delay of each and their ratio, measured at the differential crossing and between single-ended midpoints. `signoff run` holds the ratio to at most 1.25.

## Power budget

`clatchgen budget` (run by `make budget` and in `make test`) takes the `power` section of `template/cml.yaml` and the sheet resistances of the kit's technology LEF, and checks that the VCC and VEE rails carry the current of two flipped rows between TopMetal1 straps within the electromigration budget, that their drop stays under its limit, and that the drop along the VREF rail moves the far tails by less than its limit. It also checks that no library cell draws more current per um of row than the rails were sized for. `doc/template.rst` gives the numbers and their reasons.

## Characterisation

`make char` extracts `clatch_buf_1`, `clatch_buf_2`, `clatch_lshift_1` and both latches with `signoff extract` and runs `clatchgen char`, which times every arc single-ended, pin to pin, on the extracted netlists at the Liberty corners tt and slow, over the grid of four input slews by four loads in the `char` section of `template/cml.yaml`, at thresholds taken as shares of each pin's own stated levels. For the latches it also finds setup and hold on a 2 by 2 grid and the least clock pulse width by a secant search limited by a count of steps. Each job carries its netlist, deck and `.spiceinit` as text and runs in a scratch folder on one ngspice thread, through a local process pool (`-j`) or, with `--scheduler ADDRESS`, on a Dask distributed scheduler. The tables go to `build/char/CELL.CORNER.csv`, with each HBT's junction temperature (figures above the models' 125 C are marked extrapolated), and `clatchgen views` writes them into Liberty and the Verilog `specify` delays. Leakage and switching energy are not built yet. Every input capacitance in the pin statements and both Liberty files is the schematic's at tt. The extracted cells load their drivers more, most at the latches' D and clock pins and at the slow corner, and are not characterised yet (see `signoff/pending`).

## Routed block

`make block` places and routes `div4_top` (`block/div4_top.v`), a divide-by-four of the central cells with one bias cell, in the stage "routed block" of `make test`. `block/flow.tcl` runs OpenROAD on the kit's technology LEF and the library's LEF and Liberty: three rows of `clatch_site` flipped in pairs, VCC and VEE on the cells' Metal1 rails and on TopMetal1 straps 3.4 um wide at a 10.08 um pitch, VREF as a power net on Metal3 stripes over the cells' VREF rails and Metal4 straps, global and detailed placement, `filler_placement` with `clatch_fill_1`, `_2` and `_4`, and routing on Metal2 to Metal4. `block/merge_gds.py` reads the routed DEF into KLayout over the cells' GDS and writes `build/block/6_final.gds`. Then `clatchgen budget --routed` checks every strap's via stack and every rail end of the routed DEF against the power budget (`doc/template.rst`, section Power rails) and writes `build/reports/stacks.csv`, and `clatchgen report` writes `build/reports/block.csv` (core, instances, wire length, and the lengths of both nets of every differential pair, each measured again on the block GDS). `signoff run` judges the block's DRC and LVS through `[routed]`. Nothing that the flow writes is committed but the report, which `make commit-views` copies to `doc/reports/`.

## Levels of a block

`make levels` runs `clatchgen levels` on `block/div4_top.v` and the stated levels of its ports in `block/div4_top.pins.yaml`, and it runs in `make test` as well. It takes every block input and every cell output as a driver at its stated level, and it fails on a connection whose driver level differs from the level that the sink takes, on a net with two drivers, on a block output at a level other than its stated one, and on an input that nothing drives. Every problem is listed with the net, both ends, both levels and the line of the sink in the block file. A bias input may stay unconnected only where its pin statement says `open: allowed`, as the untrimmed `clatch_vref_1` does for VREF_ADJ. The netlist must be one module of library cells with named connections and `//` comments, and anything else stops the check at its line. To check your own block, give its netlist (`clatchgen levels my_block.v`), which reads `my_block.pins.yaml` beside it unless you name another file with `--pins`.

## Your own netlist

You can lay out a netlist of your own by giving its path:

    PYTHONPATH=. .venv/bin/python -m clatchgen.cli layout my_cells/my_buf.spice

The file holds exactly one `.subckt`, named as the file (`my_buf`), of `npn13G2`, `rsil` and `rppd` instances in the current-mode style of the library's cells (pairs stacked on a tail, stack diodes, followers, loads and tail resistors). A cell that is not in the library is written to `build/user/gds/` and `build/user/lef/`, so the library's own files are never replaced. When the generator cannot draw a netlist, it stops with the file, the line, the device and the remedy, and writes no GDS for that cell.

Numbers are read as ngspice reads them: a scale (`u`, `n`, `meg` and the rest) may be followed by letters that are skipped, so `w=3.02um` is 3.02 um, and a resistor length without a scale is taken in metres, so `w=3.02` is refused as a likely missing unit. SPICE takes a net name in any case as one net, so `VCC`, `VEE` and `VREF` may be written in any case and are drawn in capitals, and any other net must keep one spelling throughout the file. Each resistor is drawn as one straight body, so `m` other than 1 and `b` other than 0 are refused with the instances or the straight length to write instead. A resistor's bulk, like an HBT's substrate, must be `VEE`. A cell wider than `power.row_length` of the template is refused.

The Liberty, Verilog and CDL views need to know what each pin is. State that in a pin statement beside the netlist (`my_cells/my_buf.pins.yaml`), in the form of `cells/clatch_buf_1.pins.yaml`: direction, level (`L0` or `L1`), the function of each output and the capacitance of each input in pF. A latch adds `latch: {enable: CLK, data_in: D}` and gives its outputs the functions `IQ` and `IQN`, as `cells/clatch_latch_sym_1.pins.yaml` does. Then

    PYTHONPATH=. .venv/bin/python -m clatchgen.cli views my_cells/my_buf.spice

writes them to `build/user/lib/`, `build/user/verilog/` and `build/user/cdl/`. Views of some cells always go there, and only `clatchgen views` with no cell named writes the library's own. `clatchgen --help` and the help of each command give every option.

## What the machine must have

The project runs on the tools that the machine carries: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, ngspice, Magic, Netgen, OpenSTA (`sta`), Yosys, Icarus Verilog and `signoff`. `.ci/run` checks for each of them and stops, naming what is missing.

`signoff` is the project's sign-off tool. `signoff/clatchgen.limits.toml` holds the specification's limits and is a locked copy that nothing in the project edits; `signoff run` compares it with the locked original on every run. `make test` runs `signoff run signoff/clatchgen.toml` on what was just built, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints at the end together with every cell, study and fault that is not built yet. No release is cut while that list holds a row. `make test` also lays out the netlists of `tests/cases/layout/`, which stand at the generator's limits or are small current-mode gates written here (a two-level AND, a buffer with follower outputs), and runs signoff's DRC and LVS on them through `signoff/cases.toml`.

## Layout of the repository

| path | contents |
| --- | --- |
| `clatchgen/` | the generator: rule table, schematic reader, devices, placement, layout, LEF, Liberty, Verilog and CDL writers |
| `cells/` | hand-written schematics, one `.subckt` each, and each cell's pin statement `NAME.pins.yaml` |
| `template/cml.yaml` | site, rails, pins, guard, supply and current budget |
| `rules/` | the generated rule table, `kinds.csv`, `document.csv` and `not_probed.csv` |
| `lef/`, `lib/`, `verilog/`, `cdl/` | committed views, generated by clatchgen |
| `benches/` | ngspice decks for sign-off rows and characterisation |
| `signoff/` | `clatchgen.toml`, its locked limits `clatchgen.limits.toml`, `cases.toml` for the generator's own test netlists, and the list of open items, `pending` |
| `doc/` | template notes, the design review table, and in `reports/` the generated probe and margin reports |
| `tests/` | pytest; `cases/` holds inputs the project writes, `fixtures/` files taken from elsewhere, `faults/` the planted patches |
