# hush-sizer

hush is a SKY130 standard-cell library of 3.3 V thick-oxide cells for the Schmitt-trigger inputs of sensor interfaces, which must draw the least static current while the chip sleeps. Every transistor is a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with a gate length of at least 0.5 um, on the project's own row template (site `hushsite`, 0.48 um by 4.07 um). The layout of each cell is generated from a stick file, and its schematic is an Hdl21 module.

## Commands

| Command | What it does |
|---|---|
| `make` | installs both Python venvs, writes every committed view (`cdl/`, `mag/`, `lef/`, `lib/`, `verilog/`) from the sources and the datasheets from those views, and places and routes the central and debounce blocks |
| `make block` | places and routes the central and debounce blocks into `build/block/central/` and `build/block/debounce/` with OpenROAD-flow-scripts |
| `make datasheets` | writes the one-page datasheet of each cell and its two figures into `doc/datasheets/` from the committed views, a DC run of its own and the latch's transient bench |
| `make debounce` | extracts the routed debounce block with Magic and simulates it in ngspice with one channel bouncing at tt_025C_3v30 and ss_125C_3v00 and asleep at tt_025C_3v30 and ff_125C_3v60, prints its figures and writes the plot `doc/debounce_bounce.svg` |
| `make fallback` | writes each cell's GDS with the gdstk fallback writer into `build/views/gds/` and XORs it with Magic's GDS of the committed .mag |
| `make loop` | runs the sizing loop's six fixed points of `cells/loop.toml` for hush__schmitt_buf_1 at every corner of its limits file into `build/loop/ci/` |
| `make pareto` | runs the same six points and writes the committed table `runs/pareto/ci.csv` |
| `make sweep` | runs the loop's grids of hush__schmitt_buf_1 and hush__schmitt_inv_1 into `build/loop/sweep/`, resuming a stopped sweep, and writes each cell's front and plot to `runs/pareto/` |
| `make test` | rebuilds the views and datasheets into `build/views/`, runs the fallback and its XOR, builds the block, runs the loop's six points, then runs the tests in two halves beside `signoff run signoff/hush.toml` and the drawn checks of `signoff/hush_gdstk.toml` |
| `make pytest` | runs every test of `tests/` in one session, on views already built by `make test` |
| `make solver` | prints the reference solver's tables: the chapter's Schmitt trigger figures beside the solver's and ngspice's, the level-1 fit of the kit's thick-oxide devices, and the predicted thresholds of hush__schmitt_inv_1 beside its DC bench |
| `make fixtures REFERENCES=FOLDER` | cuts the chapter's Schmitt trigger deck out of the reference documents in FOLDER into `tests/fixtures/`, correcting its misread gate lengths. CI does not run it |
| `.venv/bin/python -m hush.compare` | prints the typical figures of each cell beside the kit cell of the same function |
| `python3 -m hush.block SYNTH FINAL` | compares the Schmitt cells of a block's netlists after synthesis and after routing |

## Tools

The project needs `signoff`, the sign-off command of this machine, besides Magic, Netgen, KLayout and ngspice with the sky130A kit under `PDK_ROOT`, Icarus Verilog for the test of the latch's Verilog model, and Yosys, OpenROAD and OpenROAD-flow-scripts (`FLOW_HOME`, by default `/opt/orfs/flow`) for the block. The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off. Items that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`.

## Cells

The library so far holds hush__tap_1 (well and substrate ties), hush__fill_1 (filler), hush__conb_1 (constant tie), hush__inv_1 (inverter), hush__buf_2 (buffer of double drive, the resizer's buffer), the Schmitt cells hush__schmitt_inv_1 (Schmitt inverter), hush__schmitt_inv_2 (Schmitt inverter of double drive), hush__schmitt_buf_1 (Schmitt buffer) and hush__schmitt_nand2_1 (NAND with a Schmitt input A and a plain input B), and hush__srlatch_n_1, an SR latch of two Schmitt NAND gates with active-low set and reset inputs and buffered outputs. Their ports, circuits, sizes, timing and leakage, and the figures of the specification at all ten corners, are given in `doc/cells.rst`. The benches in `benches/` print the figures that the specification rows bound, and `doc/benches.rst` describes them.

## Views

| Folder | View | Written by |
|---|---|---|
| `cdl/` | schematic netlists for LVS | `hush/netlist.py` from the Hdl21 modules in `hush/circuits.py` |
| `mag/`, `lef/` | layout and abstract | `python -m hush.stick` from the stick files in `sticks/`, through the placement of `hush/geometry.py` and the Magic writer `hush/magic.py` |
| `lib/` | Liberty at tt_025C_3v30 and ss_125C_3v00 | `hush/characterise.py` from the netlists of `signoff extract` |
| `verilog/` | functional models with specify delays | `hush/characterise.py` from the typical Liberty file |
| `doc/datasheets/` | one-page datasheet of each cell, with its transfer curve and layout as SVG | `python -m hush.datasheet` from the views above, its own DC run and the latch's transient bench |

The characteriser, its grid and thresholds are described in `doc/characterisation.rst`, and the datasheets, their sources and checks in `doc/datasheets.rst`. The gdstk fallback writer (`hush/gds.py`) writes GDS from the same placement when it is named with `--writer gdstk`. Its GDS is not committed. It is compared with Magic's by `python -m hush.xor` and judged by `signoff` through `signoff/hush_gdstk.toml`, as `doc/stick.rst` describes.

The OpenROAD platform in `platform/hush/`, the central block in `block/central/` and the four-channel debounce block in `block/debounce/`, with its logic bench, its extracted simulation and its sleep current, are described in `doc/block.rst`. The reference solver, which repeats the chapter's level-1 analysis of the Schmitt trigger and fits level-1 parameters to the kit's devices, is described in `doc/solver.rst`. The sizing loop, which builds, extracts and judges points of hush__schmitt_buf_1 and hush__schmitt_inv_1 at the ten corners of the specification, screening the points of a sweep at four of them first, marks their Pareto front and chooses the sizes that the library carries, is described in `doc/loop.rst`. The row template is described in `doc/template.rst`, the stick format in `doc/stick.rst`, and the findings of the design review of the plan in `doc/design_review.rst`.
