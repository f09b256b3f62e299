# aptflopgen

aptflopgen is a library of flip-flops for the IHP SG13G2 process that the kit's standard-cell library (sg13g2_stdcell) does not have: flops with set or enable, scan flops and state-retention flops. The cells sit in the kit's rows beside its own cells (3.78 um rows, 0.48 um sites, rails and pins on Metal1), and every one is generated. A cell is described once in cells/ as a transistor netlist with a column order, and the generator draws its layout with gdstk, routes it, and writes its CDL and LEF. Each cell is then extracted with `signoff extract`, characterised with ngspice into Liberty at tt and ss, and given a Verilog model with a specify block and a datasheet that compares it with the nearest kit flop.

## Cells

| Cell | Function | Sites | Area (um2) | CLK to Q, tt (ps) | Nearest kit flop (ps) | Status | Documents |
|---|---|---|---|---|---|---|---|
| apt_dfsbp_1 | D flop, asynchronous set, Q and Q_N | 28 | 50.80 | 225.6 / 218.1 | sg13g2_dfrbp_1 244.2 / 237.4 | signed off | [datasheet](doc/datasheets/apt_dfsbp_1.rst), [design](doc/cells/apt_dfsbp_1.rst) |
| apt_edfrbp_1 | D flop with data enable, asynchronous reset, Q and Q_N | 38 | 68.95 | 250.6 / 232.3 | sg13g2_dfrbp_1 with sg13g2_mux2_1 244.2 / 237.4 | signed off; CLK to Q rise and width over their goals | [datasheet](doc/datasheets/apt_edfrbp_1.rst), [design](doc/cells/apt_edfrbp_1.rst) |
| apt_srdfrtp_1 | balloon retention flop with reset |  |  |  | sg13g2_dfrbpq_1 | planned |  |
| apt_srdfrtp_hv_1 | balloon retention flop with an sg13_hv balloon latch |  |  |  | sg13g2_dfrbpq_1 | planned |  |
| apt_dfsbp_2, apt_edfrbp_2, apt_srdfrtp_2 | drive-2 versions of the drive-1 cells |  |  |  |  | planned |  |
| apt_sdfbp_1 | scan flop without reset |  |  |  |  | planned |  |
| apt_mrdfrtp_1 | master-side retention flop |  |  |  |  | planned |  |

CLK to Q is given rising / falling at a 100 ps clock slew with 20 fF on each output, from the datasheets that `make views` wrote at 7fabfa5. The kit flops are characterised here on their extracted layouts, because the kit's own Liberty is slower than its extracted netlists (doc/characterisation.rst). Open goals are listed in signoff/pending.

## Set-up

The project needs these tools on the machine, with PDK_ROOT and FLOW_HOME set:

| Tool | Used for |
|---|---|
| signoff | sign-off of every cell, the one judge of the library |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | rules, layer map, site, the kit's cells and device models |
| KLayout | the kit's DRC deck, run by signoff |
| Magic and netgen | extraction and LVS, run by signoff |
| ngspice | characterisation and signoff's model checks |
| OpenROAD-flow-scripts in $FLOW_HOME | placing and routing the test blocks |
| Python 3.11 or newer, GNU make | the generator and its targets |

A fresh clone needs two commands:

```
make
make test
```

`make` sets up a virtual environment in .venv, installs the package with its test extras from the package index (gdstk, numpy, liberty-parser and pytest), builds every cell, extracts and characterises it, routes the central block, and ends with `signoff run signoff/central.toml`. `make test` runs the unit tests, some of which read what `make` has built. Every target that runs the package sets up .venv again whenever pyproject.toml is newer than the stamp .venv/installed.

Commands in the documents are written as `python -m aptflopgen ...`, meaning the python in .venv (`.venv/bin/python -m aptflopgen ...`, or after `. .venv/bin/activate`). `python -m aptflopgen help` lists every command, and `python -m aptflopgen COMMAND --help` its options. The machine's own python3 has none of the packages, so it stops with one line naming the missing module.

## Make targets

| Target | Does |
|---|---|
| `make` | `cells`, `libs`, `block` and `signoff`, in that order |
| `make cells` | builds the layout, CDL and LEF of every cell (or of `CELLS=...`) into build/ |
| `make libs` | extracts every cell with `signoff extract` and characterises it at tt and ss into build/lib |
| `make block` | places and routes the central block into build/block (doc/block.rst) |
| `make signoff` | `signoff run` on signoff/kitref.toml and then on signoff/central.toml, with logs in build/ |
| `make test` | the unit tests |
| `make views` | builds and characterises the cells, copies their CDL, LEF and Liberty over the committed ones in cdl/, lef/ and lib/, and writes the Verilog, the datasheets and the central block's Verilog top from them |
| `make verilog`, `make datasheets` | the Verilog models and the datasheets alone, from the committed Liberty |
| `make kitref` | characterises sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 and measures sg13g2_mux2_1 into the committed lib/kitref_*.lib and lib/kitpair_*.json |
| `make block-kit` | the central block with kit flops in place of ours, into build/block-kit |
| `make seeds` | routes every cell with route seeds 0 to 7 and prints which closed (doc/router.rst) |
| `make benchmark` | measures what characterisation costs on two cores |
| `make island-trial` | draws the retention island's trial cell and runs signoff's drc, abutment and lef on it (doc/retention.rst) |
| `make clean` | removes build/ |

CI runs `.ci/run`, which checks the machine, runs `make` and `make test`, fails unless both sign-off logs end SIGNOFF PASS or SIGNOFF OPEN, prints signoff/pending, and prints the wall time of each stage on lines that start with `ci:`. `make kitref`, `make block-kit`, `make seeds`, `make benchmark` and `make island-trial` are not part of CI. A clean clone of 7434f8e took 1,042 s in `.ci/run` with an empty HOME on 2 cores (`taskset -c 0,1`) of an AMD EPYC host: `make` 859 s, of which the four characterisation runs of `make libs` took 490 s, and `make test` 183 s.

## Sign-off

signoff is the tool this project needs for sign-off, and it is the only judge of the library: its checks are not written, wrapped or loosened here. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending. signoff reads the rows under `central` there. The rows under `release` belong to the project: each names a cell, bench, planted fault or figure of the first release that is not built or not met yet, with its reason, and is removed by hand when its item lands. No release is made while signoff/pending holds a row.

Neither `make cells` nor `make libs` writes cdl/, lef/ or lib/, so signoff judges the committed views: lvs reads cdl/, lef reads lef/, and the logic, liberty and arcs checks read lib/aptflop_tt.lib, lib/aptflop_ss.lib and verilog/. Its rebuilt check fails when a committed view differs from the one just built (every Liberty figure within 1 %, or 0.5 ps for a time), so a change to a cell is committed with the views that `make views` writes from it. signoff's abutment check lays each cell beside the kit cells of `library.abuts` in signoff/central.toml: signoff's three default neighbours, the kit cells whose NWell reaches furthest past a side edge (sg13g2_slgcp_1 and sg13g2_dlhq_1), and the fillers and decaps that a block places after routing. tests/test_rules.py fails when the widest kit cells are missing from that list.

A planted fault is a patch in tests/faults/ that signoff applies to a copy of the tree; the first ones wait for their cells in signoff/pending. A test of ours that fails stays in as an expected failure, so that CI shows it without failing; none is listed now.

## Documents

| Document | Holds |
|---|---|
| [doc/router.rst](doc/router.rst) | the layout generator, the router and its conflict table, the schedule, the seed tables and the cost of a build |
| [doc/characterisation.rst](doc/characterisation.rst) | the characteriser's method, grids and definitions, energy by state, the kit reference libraries and the cost |
| [doc/retention.rst](doc/retention.rst) | the VDDR island, its strip, the Metal2 band and the island trial |
| [doc/block.rst](doc/block.rst) | the central block and its comparison with kit flops |
| [doc/cells/apt_dfsbp_1.rst](doc/cells/apt_dfsbp_1.rst), [doc/cells/apt_edfrbp_1.rst](doc/cells/apt_edfrbp_1.rst) | each cell's circuit, layout and the studies behind them |
| [doc/datasheets/](doc/datasheets/) | one generated page a cell |
| [doc/design_review.rst](doc/design_review.rst) | a row for every finding of the design review, with what was done |
