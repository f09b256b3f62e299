# aptflopgen

aptflopgen generates the flip-flops that the IHP SG13G2 standard-cell library (sg13g2_stdcell) does not have. Each cell is described once in cells/ as a transistor netlist with a column order, and the generator draws its layout with gdstk and writes its CDL schematic and LEF abstract from that description. The cells sit in the kit's rows beside the kit's own cells, so every geometric value is taken from the kit's rule table and row template.

## Set-up

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| signoff | sign-off of every cell, the one judge of the library |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | rules, layer map, site, the kit's cell layouts and device models |
| KLayout | the kit's DRC deck, run by signoff |
| Magic and netgen | extraction and LVS, run by signoff |
| ngspice | characterisation and the model checks of signoff |
| OpenROAD-flow-scripts in $FLOW_HOME | placing and routing the test blocks |

PDK_ROOT and FLOW_HOME must be set. The Python package needs Python 3.11 or newer and installs into a virtual environment in the repository:

```
python3 -m venv .venv
.venv/bin/pip install -e '.[test]'
```

Every Python package that the project uses (gdstk, numpy and pytest) is served by the package index.

## Building and sign-off

`make` builds every cell and then runs `signoff run signoff/central.toml`, which takes a few minutes. `make test` runs the unit tests. `make cells` builds the cells alone, `make views` builds them and copies their CDL and LEF over the committed ones in cdl/ and lef/, and `make clean` removes build/. The Makefile uses .venv when it exists.

The build (`python -m aptflopgen build [CELL ...]`) writes these files for each cell and prints its width in sites, area, Metal2 area (horizontal and vertical apart), clear Metal2 tracks, pin access spans and router figures:

| File | Committed |
|---|---|
| build/gds/CELL.gds | no |
| build/cdl/CELL.cdl | as cdl/CELL.cdl, generated, copied by `make views` |
| build/lef/CELL.lef | as lef/CELL.lef, generated, copied by `make views` |
| build/report/CELL.json | no |

The build never writes cdl/ or lef/, so signoff judges the committed views (lvs reads cdl/, lef reads lef/) and its rebuilt check fails when either differs from the one just built.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which also lists each cell, bench and planted fault of the first release that is not built yet. signoff reads only the rows under central there, and the rows under release belong to the project, so they are removed by hand when their item lands.

signoff's abutment check lays each cell beside the kit cells that `library.abuts` in signoff/central.toml names: signoff's three default neighbours (sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_fill_1), the kit cells whose NWell reaches furthest past a side edge as the rule table measures them (0.30 um, sg13g2_slgcp_1 on the left, sg13g2_dlhq_1 and sg13g2_slgcp_1 on the right), and the fillers and decaps that a block places after routing (sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8). tests/test_rules.py fails when the widest cells of the kit are missing from the list.

CI runs `.ci/run`. It installs the package, builds the cells, runs signoff on signoff/central.toml and fails on SIGNOFF FAIL or SIGNOFF ERROR (a committed CDL or LEF that differs from the one just built fails signoff's rebuilt check), prints signoff/pending and runs the unit tests.

## Simulation cost

`python -m aptflopgen cycles CELL --slew NS` simulates eight clock cycles of a cell's extracted netlist (build/extracted/CELL.spice, which `signoff extract signoff/central.toml CELL` writes) at tt with one ngspice thread in its own folder under build/cycles. It fails unless Q and Q_N take the value of D at each of the eight rising edges, and prints the CPU seconds of the ngspice process. These are the transients that the characterisation budget of aptflopgen architecture, section Characterisation, is counted in. For apt_dfsbp_1, each run on one core (`taskset -c N`):

| CLK slew, 20 to 80 % | Transient | Step | CPU seconds |
|---|---|---|---|
| 0.0186 ns | 15.93 ns | 10 ps | 0.74 to 0.75 in 4 runs |
| 2.5074 ns | 99.93 ns | 10 ps | 3.36 to 3.90 in 4 runs |

The architecture's figures for the kit's sg13g2_dfrbp_1 are 0.9 s and 4.0 s. The whole characterisation of a cell has not been run yet, so the budget of 150 CPU s a cell and corner is still open in signoff/pending.

## Cells

The first release contains the cells below.

| Cell | Function | Status |
|---|---|---|
| apt_dfsbp_1 | D flop with asynchronous set (active low), Q and Q_N | drawn, no Liberty or Verilog yet |
| apt_edfrbp_1 | D flop with data enable and asynchronous reset | planned |
| apt_srdfrtp_1 | balloon retention flop with reset | planned |
| apt_srdfrtp_hv_1 | balloon retention flop with an sg13_hv balloon latch | planned |
| apt_dfsbp_2, apt_edfrbp_2, apt_srdfrtp_2 | drive-2 versions of the drive-1 cells | planned |
| apt_sdfbp_1 | scan flop without reset | planned |
| apt_mrdfrtp_1 | master-side retention flop | planned |

apt_dfsbp_1 is 28 sites wide (13.44 um, 50.80 um2, against 52.62 um2 for sg13g2_dfrbp_1). In `make cells` its router closed in 15 routing rounds (1 pad round) and about 11 s of one core, and left 1 of the 32 vertical Metal2 tracks over the cell clear (9.53 um2 of Metal2, 5.22 um2 horizontal and 4.31 um2 vertical). Routed again with each of the seeds 0 to 7 of the net order (the series of turns the nets take, `layout.build(cell, rules, seed=N)`) and with four other cost settings (history weight 200 and 800, present cost growth 1.25 and 1.6, edited into a copy of aptflopgen/route.py), it closed every time, in 9 to 61 s of one core; with its left spare slot placed after P12 instead, it closed for one seed of six. tests/test_route.py routes it with seed 4. `signoff run signoff/central.toml` passes its drc, lvs, abutment (35 junctions beside itself and the eight kit cells of the list), lef, original, pex and rebuilt (CDL and LEF) checks.
