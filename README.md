# glueswitch

glueswitch is a cell library and layout synthesiser for the configuration and routing fabric of an eFPGA on IHP SG13G2. It is meant for fabric designers who need low standby leakage. Each cell is two kit rows high (7.56 um) and abuts the kit's sg13g2_stdcell cells in the same rows. The synthesiser turns a sized transistor netlist (CDL) into the GDS cell and its LEF macro.

| view | state today |
|---|---|
| CDL schematic and cell description | `cells/`, for cfgbit, rmux4_lr, pnor8_sl and rmux4_tg |
| GDS | built by `make` into `build/gds/`, not committed |
| LEF | `lef/`, with merged pin and OBS shapes and the antenna areas of each signal pin |
| Liberty (tt, ss, ss_cold) | `lib/`, from ngspice runs on the extracted netlists, with cfgbit's setup, hold and WE pulse width |
| Verilog model | `verilog/`, with specify delays from the typical Liberty |
| routed block | `block/`, placed and routed by `make block` with the kit's cells, not committed |
| standby leakage | `doc/leakage.rst`, every standby state beside the kit equivalent at ff_hot, from the leakage benches of `signoff run` |

`signoff/pending` lists these and every other open item, including the release 3 cells not built yet.

## Getting started

On a fresh machine, two commands build and test the library:

```
make          # Python 3.12 environment in .venv, then every view
make check    # unit tests
```

The environment needs only the Python 3.12 interpreter under `/root/.pyenv`, g++ and access to PyPI. Its package cache stays in `build/`, so it also works with an empty HOME. `make setup` also builds the router's compiled part, `glueswitch/_routing.so` from `glueswitch/routing.cpp`. This machine sets PYTHONDONTWRITEBYTECODE, which the Makefile unsets for everything it runs, so that each import writes the bytecode of what it loads and the kit import does not compile its sources again on the next run. `make clean` removes `build/`.

`make` draws every cell of `CELLS` into `build/gds/` and `build/lef/`, and `make rmux4_lr` one cell alone. A cell is drawn again only where its CDL, its description, a file under `glueswitch/` or `tech/`, or the version of the GDS writer's packages differs from what it was last drawn from. `build/gds/CELL.inputs` holds the digest of those contents, so file times play no part, and `glueswitch synth --force` draws regardless. The committed LEF in `lef/` must equal the rebuilt one, and `make lef` copies a fresh build there after a change to the synthesiser or a netlist. One cell alone is drawn with

```
.venv/bin/glueswitch synth cfgbit
```

which reads `cells/cfgbit.cdl` (the schematic) and `cells/cfgbit.yaml` (the cell description) and prints the cell size, its area beside the kit equivalent's and the synthesis time. The kit equivalent does not bound the width: a cell that routes only above that area is still drawn, the line says by how much it is over, and its area goal in `signoff/glueswitch.toml` fails. A `max_sites` in the description is a hard stop. `make` draws the cells in two worker processes (`--jobs 2`), or in one where only one cell is to be drawn; each prints the time of its kit import once, and each cell's wall and CPU times leave that import out. The synthesiser and the counts that bound it are described in `doc/synthesis.rst`.

`make lib` characterises the cells at tt, ss and ss_cold and writes the Liberty to `lib/`, the Verilog models to `verilog/` and the cfgbit write decks `benches/cfgbit_write_hot.sp` and `benches/cfgbit_write_cold.sp`, whose WE pulses are the min_pulse_width of the slow Liberty at 125 C and at -40 C (`glueswitch write-bench`). `make characterise` writes them all under `build/` only, as CI does. Either first draws any cell whose inputs changed and runs `signoff extract` for the netlists it simulates. Each ngspice run has one thread, and `JOBS` of them run at a time (default: every core). The characteriser prints the ngspice CPU time of each cell at each corner. The committed files must equal the rebuilt ones, so a change to a cell or to the characteriser is followed by `make lib`. The method, its figures and the delays beside the kit's are in `doc/characterisation.rst`.

A change of the characteriser's decks or options is taken only where every delay and slew entry of every table at tt, ss and ss_cold agrees with single-instance runs whose step is held under 2 ps, within a quarter of signoff's allowance (5% or 2 ps). After `make characterise`,

```
.venv/bin/python study/characterise_accuracy.py --jobs 8
```

runs each table as the characteriser does and each of its points alone beside it, prints the largest difference of each table as a share of that allowance, and exits 1 where one is over a quarter. It took 5.8 hours of CPU, an hour on six cores, in the run that `doc/characterisation.rst` gives.

`make block` places and routes the block in `block/` with OpenROAD-flow-scripts from the ihp-sg13g2 platform in `$FLOW_HOME` (default `/opt/orfs/flow`), in `build/block/`. It uses the committed LEF and Liberty and the GDS in `build/gds/`, drawing first any cell whose inputs changed, and starts from an empty folder each time. It prints the flow's stage times and the router's violations per iteration, and fails unless each of our cells has fixed instances at all seven Metal2 track offsets in R0 and MY and instances under the grid's TopMetal1 stripes. `signoff run` judges the routed block in its routed check. The block and its results are described in `doc/block.rst`.

`make check` runs the unit tests side by side in `JOBS` pytest-xdist workers (default: every core). It also draws the routability suite in `tests/cases/layout/`, ordinary netlists of our own from a NAND2 to a 32-device flip-flop, and checks that every pin of each takes the platform's Via1 at every Metal2 track offset; it writes the sites, area and CPU time of each case to `build/suite/summary.txt`.

## Layout

| folder | holds |
|---|---|
| `glueswitch/` | the synthesiser: CDL reader, placement, routing graph, router (its path search and spacing sweep in `routing.cpp`), assembly, GDS and LEF writers; the pin-access check; the characteriser, its constraint searches, the grid, corners and ngspice runner they share (`simulation.py`), the Liberty writer and the Verilog model writer; the writer of the cfgbit write deck; the leakage bench beside the kit equivalents; a runner of the bench decks on a schematic for tests and studies |
| `tech/` | `make_rules.py` and the rule table it generates from the kit's DRC deck |
| `cells/` | CDL netlists and cell descriptions of the release 1 cells (cfgbit, rmux4_lr and pnor8_sl) and of rmux4_tg |
| `block/` | the routed block: its Verilog, SDC, flow configuration, the Tcl that fixes our cells at every track offset and the check of that placement |
| `benches/` | ngspice decks that `signoff run` simulates on the extracted netlists at the corners and temperatures that their rows of `signoff/glueswitch.toml` judge; the two `cfgbit_write_*.sp` decks are generated by `make lib` |
| `lef/` | committed LEF of each cell and of GlueSite |
| `lib/`, `verilog/` | committed Liberty at tt, ss and ss_cold, and a Verilog model of each cell, both generated |
| `study/` | the cfgbit write trial, the rmux4_lr delay-ratio study and the rmux4_tg sizing study, all on the schematic, the delays and cfgbit's constraints beside those of the kit equivalents, the pseudo-NMOS V_OL study of pnor8_sl (`doc/studies.rst`), and the characteriser's tables against single-instance runs with a small step (`doc/characterisation.rst`) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests; `cases/` holds our own inputs (`cases/layout/` the routability suite), `fixtures/` files taken from elsewhere and `faults/` the planted faults |
| `doc/` | template numbers, the synthesiser and its counts, the characteriser, design review table, cell notes (`cells.rst`, `cfgbit.rst`), the standby leakage table, the studies, the routed block and CI step times |

The template and the rule behind each of its edges are in `doc/template.rst`.

## Sign-off

The machine's `signoff` command is a tool the project needs, and it is the project's sign-off. We run it as

```
signoff run signoff/glueswitch.toml
```

A run is signed off only when its last line reads `SIGNOFF PASS`. Everything that is not met yet stands in `signoff/pending` with its reason, and CI prints that list on every run.

While working on a bench, `signoff sim signoff/glueswitch.toml BENCH --corner CORNER` prints all that one bench deck prints (add `--at temp=-40,125` for the temperature sweep of the ratioed rows). The decks in `benches/` load no models and set no temperature; signoff supplies both for each corner of the configuration. `tests/test_benches.py` runs the same decks on the schematic at tt and compares each kind of figure with a plain simulation of one instance.

The standby leakage rows are not decks but a command, `glueswitch leakage CELL`, that signoff runs at ff_hot with the extracted netlist. It writes one deck a state with our cell and its kit equivalent side by side, forces each latch to the stored value, checks every output of both at its level and prints both currents and their ratio; `signoff sim signoff/glueswitch.toml cfgbit_leakage --corner ff_hot` prints them while working. The kit equivalent of each cell is wired in its description under `kit_equivalent`, and the method and the table are in `doc/leakage.rst`.
