# clatchgen

clatchgen lays out SiGe HBT current-mode cells for IHP SG13G2 from each cell's SPICE schematic, the kit's rule values and the project's template, and it holds the resulting library: GDS, LEF, Liberty, Verilog and CDL. The first cells are the CML buffers `clatch_buf_1` and `clatch_buf_2`.

## Commands

Set up and build every cell and view:

    make library

Run the tests, the sign-off and print the open items:

    make test

`make library` creates `.venv` with the Python packages that the project imports (gdstk, PyYAML, klayout, pytest), writes the rule table to `build/rules/`, probes the table, writes the cells to `build/gds/` and `build/lef/`, the views to `build/lib/`, `build/verilog/` and `build/cdl/`, and measures the cells' margins. After a deliberate change, `make commit-views` copies the built views over the committed ones in `lef/`, `lib/`, `verilog/`, `cdl/`, `rules/` and `doc/reports/`.

## Rule probes and margins

`make probe` draws every rule of the table whose kind the generator can draw, once at its value and once one 5 nm grid past it, into `build/probe/probe.gds`, and runs the kit's `run_drc.py --no_density --mp=2` on it once (about two minutes). A rule passes when nothing fires at its value and, past it, the rule fires with nothing but the companions that `rules/kinds.csv` lists. Rules that are not probed take their reason from their kind or from `rules/not_probed.csv`. A rule with neither a probe nor a reason stops the run. The verdicts go to `build/probe/rule_probes.rst` and `.csv`, and every miss must stand in `signoff/pending` as `library:probe:RULE`, or `make probe` fails. To judge a report again without the deck, give it with `--report build/probe/drc/probe_clatch_probe_full.lyrdb`.

`make margins` measures, on each built cell without its npn13G2 devices, the least width, space and enclosure of the rules that the generator draws, and writes `build/reports/cell_margins.csv`. A margin of 0 nm means that the cell draws that rule at exactly its value. A negative margin stops the run, because the kit's deck does not see every such case: its M1.e, M1.f and the like miss two wide lines side by side (see the misses of the probe report), so `margins` measures that space itself.

Signoff holds the committed `doc/reports/` copies equal to the fresh ones.

## Your own netlist

You can lay out a netlist of your own by giving its path:

    PYTHONPATH=. .venv/bin/python -m clatchgen.cli layout my_cells/my_buf.spice

The file holds exactly one `.subckt`, named as the file (`my_buf`), of `npn13G2`, `rsil` and `rppd` instances in the current-mode style of the library's buffers. A cell that is not in the library is written to `build/user/gds/` and `build/user/lef/`, so the library's own files are never replaced. When the generator cannot draw a netlist, it stops with the file, the line, the device and the remedy, and writes no GDS for that cell.

The Liberty, Verilog and CDL views need to know what each pin is. State that in a pin statement beside the netlist (`my_cells/my_buf.pins.yaml`), in the form of `cells/clatch_buf_1.pins.yaml`: direction, level (`L0` or `L1`), the function of each output and the capacitance of each input in pF. Then

    PYTHONPATH=. .venv/bin/python -m clatchgen.cli views my_cells/my_buf.spice

writes them to `build/user/lib/`, `build/user/verilog/` and `build/user/cdl/`. Views of some cells always go there, and only `clatchgen views` with no cell named writes the library's own. `clatchgen --help` and the help of each command give every option.

## What the machine must have

The project runs on the tools that the machine carries: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, ngspice, Magic, Netgen, OpenSTA (`sta`), Yosys, Icarus Verilog and `signoff`. `.ci/run` checks for each of them and stops, naming what is missing.

`signoff` is the project's sign-off tool. `signoff/clatchgen.limits.toml` holds the specification's limits and is a locked copy that nothing in the project edits; `signoff run` compares it with the locked original on every run. `make test` runs `signoff run signoff/clatchgen.toml` on what was just built, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints at the end together with every cell, study and fault that is not built yet. No release is cut while that list holds a row. `make test` also lays out the netlists of `tests/cases/layout/`, which stand at the generator's limits, and runs signoff's DRC and LVS on them through `signoff/cases.toml`.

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
