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

Every Python package that the project uses (gdstk, numpy, liberty-parser and pytest) is served by the package index.

The command lines in this file are written as `python -m aptflopgen ...`, and the python meant is the one in .venv, so they are run from the repository's root either as `.venv/bin/python -m aptflopgen ...` or after `. .venv/bin/activate`. The machine's own python3 has none of the packages, so it stops with one line that names the missing module and this way of running. `python -m aptflopgen help` lists every command with its options, and `python -m aptflopgen COMMAND --help` says what each option takes. A build prints a progress line on stderr every ten routing rounds, with the nets still in conflict, and characterisation one every ten ngspice runs, with the transients run so far.

Liberty files are built and read with liberty-parser (import name `liberty`, GPL-3.0-or-later, with lark and sympy). It was chosen because it both writes Liberty groups and parses them in plain Python, so one package writes our libraries and reads tables from the kit's own Liberty, and it parses the kit's 1.7 MB typical library in about a second. It writes no comments and formats arrays to six decimal places, so aptflopgen puts the opening comment in front of its text and formats the numbers itself.

## Building and sign-off

`make` builds every cell, extracts and characterises it, routes the central block, and then runs `signoff run signoff/central.toml`. In `.ci/run` on a clean clone of 492d4d9, on 2 cores of this AMD EPYC host, those stages took 885 s (14.75 min): cells 46 s, characterisation 508 s, block 260 s and sign-off 71 s. `make test` runs the unit tests, some of which read what `make cells`, `make libs` and `make block` have built, so they run after those, as in CI. No test builds, extracts or characterises again a cell that those targets made: the determinism test builds apt_dfsbp_1 once more and compares it with build/gds/apt_dfsbp_1.gds, and the test that routes apt_dfsbp_1 with route seed 4 (section Router) is the one other build. The other targets are these:

| Target | Does |
|---|---|
| `make cells` | builds the cells alone |
| `make libs` | extracts every cell with `signoff extract` and characterises it at tt and ss into build/lib/aptflop_tt.lib and build/lib/aptflop_ss.lib |
| `make verilog` | writes verilog/CELL.v from the committed lib/aptflop_tt.lib |
| `make datasheets` | writes doc/datasheets/CELL.rst and its layout picture from the committed libraries, ours and the kit reference |
| `make views` | builds and characterises the cells, copies their CDL, LEF and Liberty over the committed ones in cdl/, lef/ and lib/, and then writes the Verilog, the datasheets and the central block's Verilog top from them |
| `make kitref` | characterises the kit's sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 at both corners into the committed lib/kitref_tt.lib and lib/kitref_ss.lib, and measures the delays of the kit's sg13g2_mux2_1 with sg13g2_dfrbp_1's D pin as its load (`python -m aptflopgen pair`) into the committed lib/kitpair_tt.json and lib/kitpair_ss.json; CI does not run it |
| `make benchmark` | measures what characterisation costs on two cores |
| `make seeds` | routes every cell with route seeds 0 to 7, one process a build, and prints which closed with their rounds and CPU seconds (`python -m aptflopgen seeds`); with `--measure` the command also extracts every closing layout and prints its CLK to Q at tt, its pins' access spans and the Metal2 tracks that two pins share (section Routing seeds); CI does not run it |
| `make island-trial` | draws the island abutment trial cell of tests/cases/island_trial.py into build/trial (`python -m aptflopgen trial`) and runs signoff's drc, abutment and lef checks on it beside the central cells that `make cells` built (signoff/island_trial.toml, section Retention island); CI does not run it |
| `make block` | places and routes the central block (described in the document Central block) into build/block and leaves 6_final.odb and 6_final.gds there |
| `make block-kit` | the same block with sg13g2_dfrbp_1 in place of each of our cells (with a mux from its own Q in front of D in place of apt_edfrbp_1), into build/block-kit; CI does not run it |
| `make clean` | removes build/ |

The Makefile uses .venv when it exists.

A description that is not valid Python, or that fails when it runs, stops its cell's build with one line that names the file. The build (`python -m aptflopgen build [CELL ...]`) routes each cell with the route_seed of its description. `python -m aptflopgen build CELL --seed N --out DIR` routes it with seed N and writes the same files under DIR in place of build/, so the views that signoff compares are left alone; --seed without --out is refused. The build writes these files for each cell and prints its width in sites, area, Metal2 area (horizontal and vertical apart), clear Metal2 tracks, pin access spans and router figures:

| File | Committed |
|---|---|
| build/gds/CELL.gds | no |
| build/cdl/CELL.cdl | as cdl/CELL.cdl, generated, copied by `make views` |
| build/lef/CELL.lef | as lef/CELL.lef, generated, copied by `make views` |
| build/report/CELL.json | no |

The build never writes cdl/ or lef/, so signoff judges the committed views (lvs reads cdl/, lef reads lef/) and its rebuilt check fails when either differs from the one just built. In the same way signoff's logic, liberty and arcs checks read the committed lib/aptflop_tt.lib, lib/aptflop_ss.lib and verilog/CELL.v, and its rebuilt check compares each committed library with the one `make libs` has just written (every figure within 1 %, or 0.5 ps for a time). The specify block of each Verilog model gives every delay, setup, hold, recovery, removal and pulse width at one table point of the typical library, 0.0966 ns on every input and 0.0234 pF on every output, and tests/test_verilog.py fails when a committed model differs from what the writer makes of the committed library.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which also lists each cell, bench and planted fault of the first release that is not built yet. signoff reads only the rows under central there, and the rows under release belong to the project, so they are removed by hand when their item lands.

signoff's abutment check lays each cell beside the kit cells that `library.abuts` in signoff/central.toml names: signoff's three default neighbours (sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_fill_1), the kit cells whose NWell reaches furthest past a side edge as the rule table measures them (0.30 um, sg13g2_slgcp_1 on the left, sg13g2_dlhq_1 and sg13g2_slgcp_1 on the right), and the fillers and decaps that a block places after routing (sg13g2_fill_2, sg13g2_decap_4, sg13g2_decap_8). tests/test_rules.py fails when the widest cells of the kit are missing from the list.

CI runs `.ci/run`. It installs the package, builds the cells, extracts and characterises them at both corners (`make libs`, which prints the CPU seconds of each cell and corner), places and routes the central block (`make block`, which prints the block's figures), runs signoff on signoff/central.toml and fails on SIGNOFF FAIL or SIGNOFF ERROR, prints signoff/pending, runs signoff on signoff/kitref.toml with the same verdict rule on the committed kit libraries, and runs the unit tests. It prints the wall time of each of these stages, and the total, on lines that start with `ci:`.

A clean clone of 492d4d9 took 1,089 s (18 min 9 s) in `.ci/run` with an empty HOME on 2 cores (`taskset -c 0,1`) of this AMD EPYC host, with two cells in the library and the conflict-table router laying Via1 pads flat where it must, while trial blocks ran on other cores. The columns beside it are clean clones of 8c8559a, of a21f31e, the first commit with the conflict-table router, and of 7a8a82f, with the first router, on 2 cores of this kind of host in earlier runs:

| Stage | 492d4d9 | 8c8559a | a21f31e | 7a8a82f |
|---|---|---|---|---|
| install | 17 s | 18 s | 23 s | 17 s |
| `make cells` | 46 s | 30 s | 30 s | 303 s |
| `make libs` | 508 s (CPU s at tt and ss: apt_dfsbp_1 135.5 and 149.0, apt_edfrbp_1 296.4 and 288.1) | 518 s (CPU s at tt and ss: apt_dfsbp_1 138.3 and 149.5, apt_edfrbp_1 311.5 and 296.9) | 724 s (apt_dfsbp_1 194.8 and 215.5, apt_edfrbp_1 441.3 and 402.1) | 650 s (apt_dfsbp_1 199.2 and 164.6, apt_edfrbp_1 398.5 and 362.7) |
| `make block` | 260 s | 198 s | 252 s | 269 s |
| signoff central | 71 s | 67 s | 76 s | 80 s |
| signoff kitref | 29 s | 28 s | 37 s | 37 s |
| `make test` | 158 s, of which the test of route seed 4 took 41 s and the determinism test 12 s | 114 s, of which the test of route seed 4 took 32 s and the determinism test 13 s | 140 s, of which the test of route seed 4 took 36 s and the determinism test 14 s | 344 s, of which the listed miss of route seed 4 took 153 s and the determinism test 102 s |

Between a21f31e and 8c8559a neither the characteriser (aptflopgen/characterize.py, ngspice.py, waves.py and liberty.py) nor the committed CDL, LEF and Liberty changed, so the CPU seconds of `make libs` differ with the load on the host.

## Characterisation

`python -m aptflopgen characterize CELL --corner tt|ss [--lib FILE]` characterises the netlist that `signoff extract` writes (build/extracted/CELL.spice) with the kit's ngspice models, writes the result to build/characterize/CORNER/CELL.json and, with `--lib`, a Liberty library. A kit cell is also printed beside the kit's own Liberty.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C |
| ss | mos_ss | 1.08 V | 125 C |

Every input edge is a straight ramp, and delays are taken at 50 % and slews from 20 % to 80 %, as in the kit's Liberty. Both outputs carry the same load.

A flop with a data enable (DE) is characterised with DE high except in the enable's own searches. Those run with D at the level Q does not hold, for both levels of D, and the table keeps the greater of the two at each point. A DE edge that makes the flop take D (rising before the clock, falling after it) is judged as a setup of D is. A DE edge that makes it keep Q (falling before the clock, rising after it) is judged as removal is, by Q moving at most 10 % of the swing. The walk of input edges (below) takes DE from every steady state, and the leakage states include both levels of DE. The Liberty ff group of such a cell has `next_state : "(D&DE) | (IQ&!DE)"` and D carries `nextstate_type : data`, which the Verilog writer reads to name D as the data of each clock path.

| Figure | Grid | Definition |
|---|---|---|
| Delay and slew of Q and Q_N from CLK and from the asynchronous pin | 7 slews by 8 loads | input slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF, the kit's index values with 12.2 fF added; from the asynchronous pin, the slowest of the four states of CLK and D |
| Setup, hold, recovery, removal | 3 by 3 over the pin's slew and the clock's slew, 0.0186, 1.263 and 2.5074 ns | least offset at which the flop stores the new value and CLK to Q grows by at most 10 % over its value at a long offset; for removal, least offset at which Q moves by at most 10 % of the swing |
| Minimum pulse width | CLK high, CLK low, asynchronous pin low, over the same 3 slews | least width by the same 10 % rule, never narrower than the edge itself; for CLK the wider of the two stored levels, for the asynchronous pin the wider of CLK held low and CLK held high |
| Pin capacitance | 50 ps edges | charge from the pin's source over the swing, on edges that switch no output; the run fails when an output moves by 5 % of the swing during them |
| Leakage | every state of CLK, D, the asynchronous pin and Q | DC operating point from all sources, started from the node voltages of a transient that reached the state, gmin 1e-15 |
| Internal energy | outputs as the delay tables; inputs at 50 ps edges | energy from VDD over the event, less the load's CV2 on the output that rises, shared equally between Q and Q_N; each input edge in every steady state, booked by a `when` group, 0 where the edge moves Q |

An input's energy is booked as the kit books the clock of its flops, by the state before the edge. One transient walks every input edge from every steady state, the levels of the inputs and of Q with Q at the forced level while the asynchronous pin acts, at 50 ps and 1 fF on each output. The walk takes the first edge left from where it stands and, where none is left, the fewest edges to a state that has one: 56 edges for a flop with reset or set (12 states, 3 inputs, 36 edges to take) and 145 for apt_edfrbp_1 (24 states, 4 inputs). Each input pin then gets one internal_power group for each level of the other inputs and of Q, whose `when` names them (Q is left out while the asynchronous pin acts, and Q_N is never named, since it is the complement of Q), so the groups of a pin cover every state once. An edge that moves Q is booked 0 on its pin, because the output arcs carry that whole event; the rise of CLK that takes a new D, or the edge of the asynchronous pin that forces Q, is counted once. A power tool that weights each group by the time its `when` holds, as OpenSTA does, adds a group with no `when` in every state beside the one whose `when` holds, so our libraries write none.

The falling clock edge with D away from Q costs about twice a quiet one (25.7 fJ against 12.8 to 13.4 fJ for sg13g2_dfrbp_1 in lib/kitref_tt.lib), because the master takes the new D there; a library that books the clock's fall from quiet states alone leaves that out. tests/test_energy.py simulates four clock cycles of each extracted cell in one plain ngspice transient (Q holds at 0, changes to 1, holds at 1, changes to 0, D moving while the clock is high, 50 ps edges, 20 fF on each output), integrates the VDD current with ngspice's own .meas, and compares each cycle with what datasheet.cycle_energies reads from the Liberty by state; the bound is 5 %. On the libraries of 7a8a82f the four cells were within 0.9 % for a cycle in which Q holds and 0.4 % for one in which it changes (sg13g2_dfrbp_1: 21.85 fJ booked against 22.05 fJ simulated, and 54.95 against 54.75 fJ). Libraries with one group a pin, as the characteriser wrote them before 91f3fc1, booked 57.58 fJ for the changing cycle of sg13g2_dfrbp_1 and 71.41 fJ for that of apt_edfrbp_1 (lib/aptflop_tt.lib of 5992a73; 66.30 fJ simulated), the clock's own rise counted twice.

Read the same way at the same point, the kit's own typical Liberty books 57.82 fJ for a cycle of sg13g2_dfrbp_1 in which Q holds and 153.46 fJ for one in which it changes, against the 22.05 and 54.75 fJ of the transient. Each of its input pins has a group with no `when` beside its `when` groups, which a tool that adds groups by their `when` counts in every state; with those left out it books 26.37 and 120.71 fJ, and for sg13g2_dfrbpq_1, which has no Q_N, 26.54 and 54.89 fJ against 22.04 and 51.14 fJ simulated.

The extra load point is there because signoff's arcs check compares each table between grid points too, and with the kit's seven loads the Q_N fall slew from CLK at 1.885 ns and 12.2 fF read 71.06 ps in the table against 75.87 ps in ngspice (-6.3 %, 5 % allowed). A light output's slew bends too much between 1 fF and 23.4 fF for interpolation.

The asynchronous pin's pulse is searched with CLK held low and with CLK held high because the redrawn apt_dfsbp_1 sets through different paths in the two states. With CLK low alone, signoff's arcs check failed SET_B's pulse at tt: the table gave 92 ps at an 18.6 ps slew, and the cell still failed at 99.72 ps with CLK high, D low and Q low.

Each ngspice run has one thread and its own folder, and a pool runs as many runs at once as the process has cores. The eight loads of one slew share one ngspice session, and every constraint of one table point shares its transients. A constraint search starts with six trials across a wide range at the first table point and with three trials around a seed elsewhere, the seed extrapolated from the entries already found. After that each round is one transient with two trials for each search, aimed where the logarithm of the push-out, interpolated between the two sides of the bracket, reaches its limit. A search stops when the bracket is within the larger of 4 ps, 1 % of the slower edge, and 10 % of the value or of half the CLK to Q delay, and it fails after eight rounds, or when the flop never stores. The table takes the passing side of the bracket.

Two transient settings are used, and `make benchmark` compares each with a 1 ps step (reltol 1e-4) at one point:

| Transients | ngspice options | Largest step | Worst difference from 1 ps |
|---|---|---|---|
| Delay, slew, energy | gear, reltol 1e-3, trtol 0.2 | 50 ps plus 500 ps a pF of load | 0.56 % at 0.0186 ns and 1 fF, 0.59 % at 2.5074 ns and 0.3 pF (both slews of Q) |
| Constraints, the leakage walk | gear, reltol 2e-3, trtol 1 | 300 ps | 0.56 % on CLK to Q in the trials about every constraint of the first table point, no verdict changed |

### The kit's flops as a reference

signoff/kitref.toml (kind models) judges our Liberty of the kit's sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 (the nearest kit cell of apt_srdfrtp_1) at tt and ss, characterised on the kit's own layout extracted with capacitance and no resistance (`parasitics = "c"`). `make kitref` extracts them and writes lib/kitref_tt.lib and lib/kitref_ss.lib, whose first line says so, and the mux delays lib/kitpair_tt.json and lib/kitpair_ss.json that an enable flop's datasheet adds to sg13g2_dfrbp_1. These four files are committed, and the datasheets and the tests read them. Run `make kitref` again after any change to the characteriser or its index grid, and commit what it writes. CI does not characterise the kit cells: it runs `signoff run signoff/kitref.toml` on the committed files in every run, and signoff simulates their arcs again on the kit's extracted cells, so a committed kit library that no longer agrees with them within signoff's limits fails CI there. A change of the characteriser alone is not seen by that check, since the committed files stay as they were until `make kitref` runs again.

`signoff run signoff/kitref.toml` ended SIGNOFF PASS on the libraries that `make kitref` wrote and 91f3fc1 committed: liberty, logic, arcs (152 of 152 items, among them every delay and slew table at one grid point and between grid points, a constraint point of each table, pin capacitance, leakage, and the energy of each input in one state of its `when` groups) and reference (the median error of our delays and slews against the kit's tables is 1.26 % at tt and 0.93 % at ss, within 10 %). signoff notes that the constraints lie 21 % (tt) and 26 % (ss) from the kit's at the median, which it does not judge, since definitions vary.

CLK to Q at 0.0966 ns and 0.0234 pF, as that `make kitref` printed it:

| Cell | Corner | Edge | Ours | Kit's Liberty | Difference |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | tt | rise | 252.4 ps | 286.6 ps | -11.9 % |
| sg13g2_dfrbp_1 | tt | fall | 243.8 ps | 261.6 ps | -6.8 % |
| sg13g2_dfrbp_1 | ss | rise | 381.2 ps | 429.1 ps | -11.2 % |
| sg13g2_dfrbp_1 | ss | fall | 375.1 ps | 398.3 ps | -5.8 % |
| sg13g2_dfrbpq_1 | tt | rise | 232.0 ps | 259.6 ps | -10.6 % |
| sg13g2_dfrbpq_1 | tt | fall | 232.7 ps | 246.8 ps | -5.7 % |
| sg13g2_dfrbpq_1 | ss | rise | 349.5 ps | 387.9 ps | -9.9 % |
| sg13g2_dfrbpq_1 | ss | fall | 357.1 ps | 374.9 ps | -4.7 % |

The kit's Liberty is slower than the kit's own extracted netlist, so our cells are to be compared with the kit's cells characterised here, not with the kit's Liberty.

### Cost

`make benchmark` characterises sg13g2_dfrbp_1 at both corners on two cores (`taskset -c 0,1`), prints the transients of each kind and the CPU seconds of the ngspice processes, runs the step checks above and projects the library's sum from the measured costs. Its run at ec93932 on this machine, with nothing else running:

| Corner | Delay transients | Constraint transients | Leakage and quiet edges | ngspice runs | CPU s | Wall s |
|---|---|---|---|---|---|---|
| tt | 56 (50.3 s) | 40 (101.8 s) | 2 (2.6 s) | 52 | 154.7 | 88.2 |
| ss | 56 (52.4 s) | 40 (93.2 s) | 2 (3.0 s) | 52 | 148.6 | 85.4 |

The same characterisation inside `.ci/run` on a clean clone of 2df8cc9, also on two cores of this machine, took 186.6 CPU s at tt and 160.5 CPU s at ss with the same counts of transients, so these CPU figures vary by up to a fifth from run to run. The budget is 150 CPU s a cell and corner. The projection scales the delay cost by the events of each cell's delay transient and the constraint cost by its count of searches (apt_sdfbp_1 twelve a table point, the others six), and gave 3,043 CPU s for the nine cells at both corners, 25.4 minutes on two cores, against 2,700 CPU s (22.5 minutes). That run counted ten searches for apt_edfrbp_1 and apt_edfrbp_2; the characteriser now makes fourteen for them (the enable's setup and hold at both levels of D), and `make benchmark` has not been run again since, so the projection is higher than the figure above. The budget is therefore still open in signoff/pending.

The walk of input edges that books the energies by state is one transient a cell and corner. In `.ci/run` on 2 cores at 7a8a82f it took 4.8 and 3.6 CPU s for apt_dfsbp_1 at tt and ss and 10.7 and 9.7 CPU s for apt_edfrbp_1 (145 edges), where the leakage and the quiet edges it replaced took 2.6 s together in the benchmark above.

`python -m aptflopgen cycles CELL --slew NS` simulates eight clock cycles of a cell's extracted netlist at tt with a 10 ps step and prints the CPU seconds, as the architecture's own cost figures were measured. For the redrawn apt_dfsbp_1 at 0e5d981, four runs at once, each on its own core (`taskset -c N`, cores 2 to 5):

| CLK slew, 20 to 80 % | Transient | Step | CPU seconds |
|---|---|---|---|
| 0.0186 ns | 15.93 ns | 10 ps | 0.95 to 1.48 in 4 runs |
| 2.5074 ns | 99.93 ns | 10 ps | 4.22 to 5.23 in 4 runs |

## Central block

`make block` places and routes 32 of each cell listed in signoff/central.toml, with kit logic around them, through OpenROAD-flow-scripts on ihp-sg13g2, and signoff's routed check judges its final GDS in DRC and LVS. The document Central block describes the design and compares it with the same block built with sg13g2_dfrbp_1 (`make block-kit`). Run at once on a clean clone of 8c8559a, each on 2 cores, `make block` took 185 s against 99 s for `make block-kit`, with 1,242 vias against 1,457 and a Metal2 capacity of 3,503 against 5,169 in global routing. Both targets check FLOW_HOME, the listed cells' descriptions, LEF and GDS, and lib/aptflop_tt.lib before they remove the last block, and stop with one line when one is missing. `python -m aptflopgen block figures RUN ...` prints these figures from the logs of flow runs.

## Router

The router joins the nets of one cell on a grid of contact columns and Metal1 tracks, on Metal1 and Metal2. Each net is routed by A* from its tree to the nearest pending terminal, and each terminal takes one of its legal contacts on the way. Nets negotiate for space as in PathFinder: every round rips up and routes each net again, in an order that the route seed shuffles, sharing a place with another net costs more as the rounds go on, and the places that stayed congested keep a history cost that every later round pays. Contact cuts and poly are never shared.

Before the first round the router lists every shape it may draw (each wire edge, via, contact choice and pin landing keep-out) and, the first time such a shape is drawn, the edges and contact choices that it comes too close to, from the same spacing rules that the router's planes apply (aptflopgen/conflicts.py). Each edge and contact choice keeps a count of the nets whose drawn shapes come too close to it, updated at every commit and rip-up, so the search reads a count where it used to query geometry. The clashes that decide whether a round closed are still read from the planes at the end of every round, so a wrong table would show as a clash that never goes away, not as a bad layout. tests/test_conflicts.py compares the table with the planes for every edge and contact choice of every net of a routed latch, and checks each spacing at and one nanometre under its rule in both orders. With the first router's schedule the table routed apt_dfsbp_1 and apt_edfrbp_1 byte for byte as that router did, at about a sixth of its CPU time.

The schedule was then chosen by how many route seeds closed. Each row below routed seeds 0 to 7 (0 to 15 in the last) of both cells with a sweep script that is not committed, eight builds at once on 8 cores of this machine, so only the counts were used from it. With eight seeds a count is coarse, since a schedule that closes half the seeds gives 4 of 8 give or take 1.4, so the choice rests on the trends. A present cost capped at 200 closed more seeds than one that kept growing or was capped lower, one long pass closed more than the same rounds split into passes, and twice the rounds closed more seeds again.

| Schedule (present cost from 0.5 unless given) | Rounds | apt_dfsbp_1 | apt_edfrbp_1 |
|---|---|---|---|
| 8 passes of 30 rounds, growth 1.4 a round with no cap (the first router's) | 240 | 1 of 8 | 1 of 8 |
| the same, history 1,500 a clash in place of 500 | 240 | 0 of 8 | |
| the same, history 200 a clash, and 200 for pads | 240 | 1 of 8 | |
| the same, history steps of 2 a round and 4 a pass | 240 | 0 of 8 | |
| the same, present cost from 0.1, growth 1.3 | 240 | 0 of 8 | |
| the same, no cost for moving a contact, or 2,000 in place of 600 | 240 | 1 and 0 of 8 | |
| 4 passes of 60, growth 1.2 | 240 | 1 of 8 | |
| 4 passes of 60, growth 1.15, cap 100 | 240 | 2 of 8 | |
| 2 passes of 120, growth 1.1, cap 200 | 240 | 1 of 8 | 2 of 8 |
| one pass, growth 1.05, no cap | 240 | 2 of 8 | |
| one pass, growth 1.1, cap 20, 100 or 1,000 | 240 | 0, 0 and 0 of 8 | 0 of 8 at cap 100, 2 at 1,000 |
| one pass, growth 1.1, cap 200 | 240 | 4 of 8 | 5 of 8 |
| the same, growth 1.15 or 1.2 | 240 | 2 and 2 of 8 | 4 and 3 of 8 |
| the same as growth 1.1, cap 200, with history 250 | 240 | 1 of 8 | 6 of 8 |
| the same, with the clashing nets routed first in each round | 240 | 3 of 8 | 4 of 8 |
| the same, routing again only the clashing nets | 240 | 3 of 8 | 2 of 8 |
| the same, rerouting each clashing net with sharing forbidden after a round with at most 4 (8) clashing nets | 240 | 2 (2) of 8 | 3 (6) of 8 |
| one pass, growth 1.1, cap 200 (the schedule built) | 480 | 10 of 16 | 15 of 16 |

Routing again only the clashing nets took between half and two thirds of the CPU time of a round. That is a lever for later cells, measured here over too few seeds to choose it.

### Routing seeds

The router chooses the direction of each Via1's Metal2 pad as it chooses a contact. Every Via1 place is two edges of the routing graph, one with the pad upright (0.2 by 0.29 um) and one with it flat (0.29 by 0.2 um), each with its own shapes in the conflict table, so a direction whose pad would come within Mn.b of the VDDR strip, and so into the Metal2 band along the VSS edge (section Retention island), is shut for every net while the other may stay open. On the lowest track row (0.53 um) only the flat pad fits: its lower edge lies 0.43 um over the VSS edge, clear of the band of 0.405 um, where the upright pad's came to 0.385 um. tests/test_route.py cages a net onto that row and onto one where only the upright pad fits, and tests/test_conflicts.py compares the table with the planes for flat pads as for the rest.

`python -m aptflopgen seeds apt_dfsbp_1 apt_edfrbp_1 --jobs 2` routed each cell with route seeds 0 to 7 at 7fabfa5, two builds at once on 2 cores of this AMD EPYC host (`taskset -c 0,1`). The plan asks for at least four of eight, and both cells meet it. Every seed closed or failed in the same number of rounds as at 04a71e1, before the band, so with flat pads the band no longer changes the rounds of any seed. The columns "upright" are the same command at d68f6e8, with the band and every pad upright (eight builds at once on 8 cores), and "before" at 04a71e1 (two at once on 2 cores).

| Seed | apt_dfsbp_1 | CPU s | upright | before | apt_edfrbp_1 | CPU s | upright | before |
|---|---|---|---|---|---|---|---|---|
| 0 | closed in 129 rounds | 14.4 | not closed; d_n | closed in 129 rounds | closed in 328 rounds | 46.3 | closed in 182 rounds | closed in 328 rounds |
| 1 (apt_dfsbp_1's route_seed) | closed in 155 rounds | 16.7 | closed in 155 rounds | closed in 155 rounds | closed in 160 rounds | 26.9 | closed in 95 rounds | closed in 160 rounds |
| 2 | not closed after 480 rounds; master | 46.5 | not closed; clk_n | not closed; master | closed in 176 rounds | 27.1 | not closed; master | closed in 176 rounds |
| 3 (apt_edfrbp_1's route_seed) | not closed; SET_B | 44.5 | closed in 293 rounds | not closed; SET_B | closed in 230 rounds | 34.0 | closed in 202 rounds | closed in 230 rounds |
| 4 | closed in 446 rounds | 46.1 | not closed; clk_n | closed in 446 rounds | closed in 209 rounds | 29.6 | closed in 158 rounds | closed in 209 rounds |
| 5 | closed in 152 rounds | 17.3 | not closed; master | closed in 152 rounds | closed in 134 rounds | 20.7 | closed in 196 rounds | closed in 134 rounds |
| 6 | not closed; clk_p | 41.2 | not closed; clk_n | not closed; clk_p | closed in 342 rounds | 50.1 | not closed; slave | closed in 342 rounds |
| 7 | closed in 213 rounds | 24.0 | not closed; d_in | closed in 213 rounds | closed in 264 rounds | 41.7 | not closed; master_n | closed in 264 rounds |
| Closed | 5 of 8 | | 2 of 8 | 5 of 8 | 8 of 8 | | 5 of 8 | 8 of 8 |

The seeds that do not close end with one or two pairs of nets still clashing in Metal1 or Metal2, and the pairs change from round to round, so they fail by running out of rounds rather than on one spot that cannot be routed.

A cell is built with the closing seed whose worse edge of CLK to Q is the least, provided its layout routes in the central block. `python -m aptflopgen seeds CELL ... --measure` writes every closing layout with its views under build/seeds/CELL/SEED, extracts it with `signoff extract` (signoff/central.toml with `-D views=build/seeds/CELL/SEED`), and runs on the netlist the plain CLK to Q transient of aptflopgen/clock_to_q.py, the one that tests/test_datasheet.py compares the Liberty with (100 ps clock slew, 20 fF on Q and Q_N, tt). It prints each pin's access span and, for each pair of pins, the platform's vertical Metal2 tracks (0.42 um pitch) that both spans reach. `python -m aptflopgen seeds apt_dfsbp_1 apt_edfrbp_1 --jobs 2 --measure` gave these figures at 7fabfa5 on the same 2 cores, in 295 s of wall time for the builds, extractions and transients together:

| Cell | Seed | CLK to Q rise (ps) | CLK to Q fall (ps) | Pins sharing tracks |
|---|---|---|---|---|
| apt_dfsbp_1 | 0 | 225.7 | 220.0 | CLK and SET_B 3, CLK and D 2, D and SET_B 2 |
| apt_dfsbp_1 | 1 | 225.9 | 218.8 | CLK and D 4 |
| apt_dfsbp_1 | 4 | 227.4 | 221.0 | Q and Q_N 2 |
| apt_dfsbp_1 | 5 | 230.8 | 223.7 | CLK and D 2 |
| apt_dfsbp_1 | 7 | 225.6 | 218.4 | CLK and D 4, Q and Q_N 4 |
| apt_edfrbp_1 | 0 | 254.7 | 239.9 | D and DE 3 |
| apt_edfrbp_1 | 1 | 258.6 | 240.1 | CLK and DE 3, D and DE 2 |
| apt_edfrbp_1 | 2 | 257.7 | 236.0 | CLK and DE 1 |
| apt_edfrbp_1 | 3 | 251.1 | 233.2 | CLK and DE 6 |
| apt_edfrbp_1 | 4 | 252.0 | 237.1 | CLK and DE 4, Q_N and RESET_B 3 |
| apt_edfrbp_1 | 5 | 251.6 | 235.7 | CLK and DE 2, Q_N and RESET_B 3 |
| apt_edfrbp_1 | 6 | 255.4 | 238.8 | CLK and DE 4, D and DE 3 |
| apt_edfrbp_1 | 7 | 254.5 | 237.5 | CLK and DE 3 |

Every closing seed of both cells has two pins that share tracks, so sharing alone could not pick a seed, and the central block decided between the fastest. Each trial ran `make block` in a copy of the tree whose lef/ and build/gds held the two seeds' views, on 2 cores of its own:

| apt_dfsbp_1 seed | apt_edfrbp_1 seed | Detailed routing |
|---|---|---|
| 7 | 3 | 1 to 11 faults from the 12th iteration on; the detailed router ended after its 58th (3,439 s) with one left |
| 7 | 5 | 1 to 13 faults from the 7th iteration on; the detailed router ended after its 51st (3,032 s) with one left |
| 1 | 3 | zero violations after the 16th iteration (181 s) |
| 0 | 3 | 13 to 50 faults from the 8th iteration to the 45th; the run was ended during its 46th |

In both trials with apt_dfsbp_1's route seed 7, and in the one with route seed 0, the faults were Metal2 spacing faults and shorts between the cell's own Metal2 and the nets on its D and CLK pins (and SET_B's with seed 0), and the detailed router did not clear them. apt_dfsbp_1 therefore stays on route_seed 1, 0.3 ps slower on its worse edge than seed 7, and apt_edfrbp_1 moves from route seed 5 to 3. Its rise of 251.1 ps is the least of its closing seeds and still misses sg13g2_dfrbp_1's 244.2 ps, so the goal stays open in signoff/pending. In the trial with route seed 3 one fault between an apt_edfrbp_1's own Metal2 and the net on its D pin stayed from the 4th iteration to the 15th. The trials read lib/aptflop_tt.lib as d68f6e8 committed it, so their placements differ from that of the block with the views of 7fabfa5, which in `.ci/run` at 492d4d9 routed to zero violations after 6 iterations (1,312 vias, a Metal2 capacity of 3,479 in global routing), where the layouts of d68f6e8 needed 5.

### Cost of a build

One build of each cell, the first router's and the conflict-table router's, ran at once on four cores of this host, one core each (`taskset`), with the seeds run at 04a71e1 on two more:

| Build | Routing rounds | CPU s | Ratio |
|---|---|---|---|
| apt_dfsbp_1 at 7003a56 (first router, route_seed 6) | 173 | 107.2 | |
| apt_dfsbp_1 at 04a71e1 (route_seed 1) | 155 | 12.3 | 0.115 |
| apt_edfrbp_1 at 8a5b455 (first router, route_seed 1) | 205 | 188.9 | |
| apt_edfrbp_1 at 04a71e1 (route_seed 5) | 134 | 18.1 | 0.096 |

A round costs about a seventh of what it did (0.079 against 0.62 s for apt_dfsbp_1), and the rest of the gain is the rounds. Under cProfile, on apt_dfsbp_1 at 04a71e1, the search takes 58 % of the routing (46 % in its own loop, the rest in the heap and the contact prices), drawing and clearing the table's counts 16 %, the first listing of each drawn shape's neighbours 7 %, the end-of-round check on the planes 7 %, and the distance estimates under 1 %, since a net looks for the same targets every round and they are kept.

The same comparison at 366988b, whose router lays Via1 pads flat, ran the first router's build on one core and builds of the same cell on another at once, while the trial blocks of section Routing seeds ran on the other six cores of this host:

| Build | Routing rounds | CPU s | Ratio |
|---|---|---|---|
| apt_dfsbp_1 at 7003a56 (first router, route_seed 6) | 173 | 99.8 | |
| apt_dfsbp_1 at 366988b (route_seed 1) | 155 | 13.9 | 0.139 |
| apt_dfsbp_1 at 366988b (route seed 7) | 213 | 23.0 | 0.230 |
| apt_edfrbp_1 at 8a5b455 (first router, route_seed 1) | 205 | 177.0 | |
| apt_edfrbp_1 at 366988b (route seed 3, its route_seed since 7fabfa5) | 230 | 33.3 | 0.188 |

The CPU seconds are the build report's route_cpu_s. Each cell stays under a quarter of the first router's time, apt_dfsbp_1 with either seed.

## Retention island

A retention cell holds its always-on PMOS in an NWell island of its own on VDDR, in the lower half of the cell, and takes VDDR on a Metal2 strip centred on its VSS edge (the plan, sections Retention cells and the always-on supply and Balloon flop). The rule table (aptflopgen/rules.py, `Rules.derive_island`) computes the island's limits from the kit's rules and its worst cell, each with its source:

| Entry | Today | From |
|---|---|---|
| island_bottom_limit | 0.39 um | max(NW.b1 - the lowest kit NWell edge (sg13g2_dlhq_1, 1.595 um), the P+ tap strip's upper edge + NW.f) |
| island_top_limit | 1.59 um | min(row height - the NWell top overhang, the VDD well strip's lower edge) - NW.b1 |
| island_side_clearance | 2.1 um | NW.b1 + the largest kit NWell side overhang (sg13g2_dlhq_1, sg13g2_slgcp_1) |
| vdd_well_clearance | 1.8 um | NW.b1: below its strip along the top edge, the VDD well keeps this far from the island |
| vdd_strip_bottom | 3.39 um | the N+ tap strip's lower edge - NW.e |
| vddr_strip_width | 0.39 um | min(Mn_e_w, 2 (the lowest kit Metal2 over the VSS edge (sg13g2_sdfbbp_1, 1.455 um) - Mn.b)) |
| metal2_band | 0.405 um | half the strip + Mn.b |
| vddr_landing_y | 0.545 um | the rail's upper edge + M1.e + half the Via1 Metal1 pad's short side |

aptflopgen/island.py draws the island's wells (the VDD well keeps a strip along the top edge over the N+ tap strip, and below it a piece beside the island only where it is at least NW.a wide), the island's N+ tap with its Metal1 down to a Via1 landing clear of the VSS rail, the Metal2 tab from the landing into the strip, and the strip. `island.check` fails an island past any limit; tests/test_island.py holds each limit at its value and one grid step past it, and the terms of each max and min in both orders.

Every cell keeps its Metal2, other than a VDDR strip, out of the band: the router holds the strip as a fixed Metal2 shape, so every other net keeps Mn.b from it, and the build fails a layout whose Metal2 reaches into the band (`lef.band_intrusions`). apt_dfsbp_1 and apt_edfrbp_1 were rebuilt with it at d68f6e8. The band cost both cells route seeds until the router could lay a Via1's Metal2 pad flat beside it (section Routing seeds).

The island trial cell, tests/cases/island_trial.py, is 14 sites wide with no devices: the rails, the taps, an island from (2.1, 0.39) to (3.34, 1.59) um, at its bottom, top and left limits exactly and 1.28 um inside its right one, its N+ tap, tab and landing, and the VDD well cleared around it (too narrow to draw on the left, 1.38 um wide on the right). `make island-trial` draws it and runs signoff's drc, abutment and lef checks on it (signoff/island_trial.toml) beside apt_dfsbp_1 and apt_edfrbp_1 and the kit cells of central.toml's `abuts` list; signoff's abutment array meets each cell with itself across both rails and in every flip. These runs were made here:

| Run | Layouts | Result |
|---|---|---|
| `make island-trial` before the band | the trial, with apt_dfsbp_1 and apt_edfrbp_1 as 8e1eaa7 built them | drc and lef PASS; abutment FAIL on M2.b, 2 markers at apt_dfsbp_1 (12.5, 0.29), where its VSS Metal2 came to 0.385 um over the VSS edge and the trial's strip reaches 0.195 um |
| the same, with the trial's Via1 left out (a probe script, not committed) | as above | abutment FAIL on NW.b1 between the islands of two trial cells stacked across the VSS rail (2 markers), besides the M2.b above |
| the same, with the island one grid step past its bottom, top and left limits (a probe script, not committed) | as above | abutment FAIL on NW.f and NW.b1 (31 markers each) |
| `make island-trial` at d68f6e8 | the trial, with both cells rebuilt with the band | drc, abutment and lef PASS (SIGNOFF PARTIAL, since the trial runs those checks alone) |

So the kit's DRC treats two islands joined through their strips as one net, and the limits bind where the rule table puts them. The trial is not part of CI, which builds no trial cell; the island of apt_srdfrtp_1 itself is judged by central's abutment check once the cell is drawn, which is not done yet (signoff/pending).

## Cells

The first release contains the cells below.

| Cell | Function | Status |
|---|---|---|
| apt_dfsbp_1 | D flop with asynchronous set (active low), Q and Q_N | drawn, characterised at tt and ss, Verilog and datasheet |
| apt_edfrbp_1 | D flop with data enable and asynchronous reset, Q and Q_N | drawn, characterised at tt and ss, Verilog and datasheet; CLK to Q slower than its goal (signoff/pending) |
| apt_srdfrtp_1 | balloon retention flop with reset | planned |
| apt_srdfrtp_hv_1 | balloon retention flop with an sg13_hv balloon latch | planned |
| apt_dfsbp_2, apt_edfrbp_2, apt_srdfrtp_2 | drive-2 versions of the drive-1 cells | planned |
| apt_sdfbp_1 | scan flop without reset | planned |
| apt_mrdfrtp_1 | master-side retention flop | planned |

apt_dfsbp_1 stores the complement of Q on its slave node, so Q is one inverter after the slave and Q_N two, and its set acts through the input NAND, a master pull-up and the slave keeper's NAND, none of them in the path from CLK to Q. It is 28 sites wide (13.44 um, 50.80 um2, against 52.62 um2 for sg13g2_dfrbp_1) with 36 transistors, two split gate columns and three diffusion breaks. Its datasheet, doc/datasheets/apt_dfsbp_1.rst, compares it with sg13g2_dfrbp_1 as both are extracted and characterised here. At 20 fF and a 100 ps clock slew its CLK to Q is 225.6 ps rising and 218.1 ps falling at tt against 244.2 and 237.4 ps, and 338.9 and 327.5 ps at ss against 368.0 and 364.0 ps. The price is in the other figures. The setup of a falling D is 40 ps longer at tt (208.0 against 168.0 ps), since D passes an inverter and a NAND with two 0.42 um NMOS in series before the master. CLK to Q_N is slower than the kit's (260.8 and 277.7 ps against 239.6 and 241.1 ps at 0.0966 ns and 0.0234 pF, tt). The energy of a clock cycle is 2 to 15 % higher, as the libraries book it by state (section Characterisation). These are the figures of the layout that the conflict-table router draws (section Router); the first router's layout (route_seed 6) gave 227.1 and 220.6 ps at tt and 341.0 and 332.0 ps at ss. A trial with the NAND's NMOS at 0.74 um did not route for any of seeds 0 to 4 and 6.

tests/test_datasheet.py compares the page's CLK to Q of both cells with a plain ngspice transient (100 ps clock ramp, 20 fF on each output, 1 ps step) and fails past 1 %. Run at 0e5d981, the transient gave 227.31 and 221.39 ps for apt_dfsbp_1 against the page's 227.05 and 220.59 ps (-0.11 % and -0.36 %), and 244.33 and 237.49 ps for sg13g2_dfrbp_1 against 244.24 and 237.41 ps (-0.04 %). It also fails when a committed page or picture differs from what the writer makes of the committed Liberty, the committed kit library and the current build.

The cell is built with route_seed 1, which closes in 155 routing rounds (section Router) and leaves none of the 32 vertical Metal2 tracks over the cell clear (11.58 um2 of Metal2, 8.36 um2 horizontal and 3.22 um2 vertical, at 7fabfa5, where the VSS Via1 on the lowest track row lays its Metal2 pad flat). With the band and every pad upright at d68f6e8 it drew 11.41 um2, and before the band 11.57 um2, where that pad came to 0.385 um over the VSS edge. The first router closed it with route_seed 6 alone of seeds 0 to 7, in 173 routing rounds, and left 2 of the 32 tracks clear (10.62 um2 of Metal2). Route seed 0 closes in fewer rounds than seed 1 and passed drc, lvs, abutment, lef and original in a trial configuration, but its SET_B pin access (0.67 to 2.91 um) lay over those of CLK (0.67 to 1.89 um) and D (0.67 to 1.38 um). In the central block the detailed router then stayed at 35 Metal2 faults from its fifth iteration on, all of them Metal2 spacing and shorts between the clock nets, the D nets and the cell's own Metal2 beside apt_dfsbp_1's CLK, and the run was stopped after six minutes. With route_seed 1 SET_B's access lies from 4.495 to 9.795 um, CLK's and D's from 0.67 to 2.145 um, as the first router's layout had them, and the block routes. Route seed 7 gives a worse edge of CLK to Q 0.3 ps under seed 1's, but its layout stalled the block too (section Routing seeds). A check of pins that compete for the same tracks stands in signoff/pending. `signoff run signoff/central.toml` ended SIGNOFF PASS on these views in `.ci/run` at 492d4d9: drc, lvs, abutment, lef, original, pex, rebuilt, routed, logic, liberty (30 items) and arcs (143 items).

apt_edfrbp_1 takes D while DE is high and keeps its state while DE is low, through an AOI mux in front of the master whose second input is the slave node, so the clock is never gated. The slave node holds !Q as in apt_dfsbp_1. Reset acts through a NAND of the master and RESET_B that drives the slave gate, so master_n is high whatever the master holds, and through a 0.64 um PMOS that pulls the slave high while an NMOS in the slave keeper cuts it. The NAND's NMOS are 0.89 um, the widest the row allows, because they pull the slave low on the way from CLK to a rising Q. The cell has 40 transistors. On the schematic netlist (no parasitics) a plain ngspice transient run here, whose deck is not committed (125 ps clock ramp, 20 fF on each output, tt, 5 ps largest step), gave CLK to Q of 219.5 ps rising and 211.5 ps falling, against 252.6 and 227.3 ps for the kit's sg13g2_dfrbp_1 schematic in the same deck, and RESET_B to Q of about 110 ps with CLK high and 120 ps with CLK low. These are pre-layout figures and stand in for nothing that signoff judges.

Its description is cells/apt_edfrbp_1.py. It is 38 sites wide (18.24 um, 68.95 um2, against 70.76 um2 for sg13g2_dfrbp_1 with sg13g2_mux2_1), over the 34 sites aimed for. Its datasheet, doc/datasheets/apt_edfrbp_1.rst, compares it with that pair: the kit flop as characterised here, with the mux's delays from `python -m aptflopgen pair` on the extracted mux added in front of D and DE. After extraction the cell meets its setup goal and misses its CLK to Q goal on the rising edge, which stands in signoff/pending. At 20 fF and a 100 ps clock slew its CLK to Q is 250.6 ps rising and 232.3 ps falling at tt against 244.2 and 237.4 ps for sg13g2_dfrbp_1, and 383.5 and 351.3 ps at ss against 368.0 and 364.0 ps. No closing route seed meets the rise (section Routing seeds). With route_seed 5 and every Via1 pad upright beside the Metal2 band (section Retention island) the layout gave 249.5 and 244.4 ps at tt and 380.7 and 371.7 ps at ss, and before the band 251.1 and 234.9 ps and 383.4 and 355.5 ps. The schematic bench above (with a 125 ps ramp) gave 219.5 and 211.5 ps, so most of the gap is the wiring of the 38-site layout. The setup of D is 250.0 ps at tt against 268.7 ps for the pair (the kit flop's setup plus the mux's delay from A1), and that of DE 245.2 ps against 302.2 ps; at ss they are 410.0 and 423.0 ps against 432.1 and 489.9 ps. With route_seed 5 and the band both were 210.0 ps at tt, so the wiring of seed 3 costs the setup 35 to 40 ps, still inside the goal. The hold of D is -92.4 ps at tt against the pair's -90.8 ps. RESET_B to Q is 274.0 ps at 0.0966 ns and 0.0234 pF, tt, against 325.0 ps for sg13g2_dfrbp_1. Its leakage is 12 % above the kit flop's alone (566.6 against 507.8 pW, mean of the states, tt), and the energy of a clock cycle 19 to 20 % above it at tt; the pair's figures leave the mux's own energy and leakage out. These figures are those of the committed lib/aptflop_tt.lib and lib/aptflop_ss.lib, which `make views` wrote at 7fabfa5 with this description and route_seed 3, and of the kit libraries that 91f3fc1 committed. The first router's layout (route_seed 1) gave 253.4 and 238.3 ps at tt and 386.9 and 361.1 ps at ss.

The mux's D and DE branches are wide (P4 1.12 um, N4 0.89 um, P5 and P7 0.84 um, N5 and N7 0.64 um), and P6 and N6, whose gates are on the slave, are 0.42 um. With all eight at 0.42 um the cell (then built with route_seed 4) had a setup of D of 324.3 ps and of DE 328.0 ps at tt, over the pair's, and CLK to Q of 256.5 and 239.6 ps; before that, with route_seed 5, 370.0 ps and 272.3 and 253.6 ps. A width study on the netlists, whose script and decks are not committed and whose figures stand in for nothing that signoff judges, found the slow setup in the mux: the two-high stack of 0.42 um PMOS P4 and P5 pulls d_in up, and d_in carries 3.2 fF of wiring in the layout. It searched the setup as the characteriser defines it (Q pushed out by at most 10 %) at tt with 18.6 ps slews. Its best case, with P4, P5 and P7 at 1.12 um and N4, N5 and N7 at 0.89 um, cannot be drawn: the split columns that P5 and N5, and P7 and N7, share leave room for their gate pads with 0.84 um over 0.64 um, 1.12 over 0.42 or 0.64 over 0.89, and not with 1.12 over 0.64 or 0.84 over 0.89 (tried by placing each pair of widths). The widths drawn gave 192.5 and 170.0 ps for D in the study's schematic bench and 197.5 and 177.5 ps on the extracted netlist of the narrow layout with the widths put in and its wiring kept, with CLK to Q within 1 ps of before in both. Widening the master gate P8 and N8 or narrowing the NAND made the setup or CLK to Q worse there. The wider layout (route_seed 4) routed its wires otherwise, and its CLK to Q came out at 264.0 and 247.1 ps at tt, 7.5 ps slower than the narrow layout's, with a setup of D of 210.0 ps.

A second study, on the extracted netlist of that layout with the same bench and its script also not committed, found where CLK to Q is lost: taking the extracted wiring off clk_n and clk_p (3.75 and 3.26 fF) gained 36 ps of the rising edge, and off the slave (4.88 fF) 35 ps; the NAND and the slave gate's P13 are at the row's limit already. Skewing the clock buffers for the rising CLK (N0 0.89 um, P0 0.84 um, N1 0.42 um, since P0 and N1 act only on the falling CLK), with N13 at 0.89 um and the reset pull-up P16 at 0.42 um, gave 249.6 and 235.5 ps there against 265.0 and 247.9 ps; four devices at 0.30 um, which the generator has never drawn, would have won 5 ps more. The cell is drawn with that skew. Its own routing (route_seed 1) gave 253.4 and 238.3 ps, short of the study's figure by 4 ps, and made RESET_B to Q slower (280.3 ps against 220.1 ps for the wide mux's layout). CLK to Q_N is slower still, since slave_n comes from a 0.42 um inverter.

The characteriser had set D up 0.3 ns before a clock edge in its delay, quiet and search transients, which is shorter than this cell's setup at ss: its first delay transient at ss stopped because a clock edge missed D. D and the enable now settle for the time an unloaded output takes (0.6 ns at tt, 1.02 ns at ss) before the next edge. Compared entry by entry with the libraries committed before, apt_dfsbp_1's delays and slews moved by less than 1 % or 0.5 ps at both corners, and at tt only two entries moved by more (a hold entry of 49.3 ps by 1.6 ps). At ss 133 entries moved by more, the most the energies: the rise of CLK with the outputs steady fell from 9.01 to 7.43 fJ and the rise of D from 7.06 to 4.89 fJ, since at ss D and its inverters had not settled 0.3 ns after an edge and part of their energy was booked to the next edge. The kit flop's ss figures moved the same way (its energy of a clock cycle in which Q holds from 18.89 to 18.08 fJ). The transients are longer: apt_dfsbp_1 took 259.0 CPU s at tt against 205.6 s before, in `make libs` on 8 cores of this machine with other work running.

The router closed the first three column orders for none of the seeds tried:

| Order | Sites | Seeds tried | Closed | Where the clashes stayed |
|---|---|---|---|---|
| 44 transistors with a reset inverter, AOI or OAI mux, five orders | 33 to 35 | 0 to 3, 0 to 2 or 0 and 1 | none | 200 to 400 clashing places after every pass; clk_p, clk_n, slave and d_in |
| 40 transistors, the NAND in place of the reset inverter, AOI mux | 31 and 33 | 0 to 2, and 0 and 1 | none | 50 to 220 places; the master and its clocks first (master, d_in, clk_p), then slave |
| 40 transistors, OAI mux without split columns | 33 | 0 and 1 | none | 67 to 201 places; master, clk_n, master_n |
| 40 transistors, AOI mux, eleven spares | 38 | 0 to 3 | 0 and 2, in 113 and 226 routing rounds (110 and 222 s of one core) | seeds 1 and 3: 30 and 94 places after the last pass; master_n, clk_n |
| the same, after the poly strap fix below | 38 | 0 to 5 | 4 and 5, in 142 and 57 routing rounds (138 and 61 s of one core) | seeds 0 to 3: clk_n, d_in, master_n |
| the same with the wide mux (P4 1.12, N4 0.89, P5 and P7 0.84, N5 and N7 0.64 um) | 38 | 0 to 5 | 2 and 4, in 134 and 85 routing rounds (126 and 93 s of one core) | seeds 0, 1, 3 and 5: master_n, clk_p, d_in, slave_n |
| the same with the skewed clock buffers (N0 0.89, P0 0.84, N1 0.42, N13 0.89, P16 0.42 um) | 38 | 0 to 5 | 1, in 205 routing rounds (182 s of one core) | seeds 0 and 2 to 5: clk_n, master, d_in, clk_p |

Each failing build ran all 8 pad rounds of 30 routing rounds in 215 to 317 s of one core. The figures come from routing each description with `layout.build` at the seed given, one process a seed. At 38 sites the cell is 68.95 um2, under the 70.76 um2 of sg13g2_dfrbp_1 with sg13g2_mux2_1 but above the 34 sites (61.7 um2) aimed for. The layout of seed 0 passed signoff's lvs and lef checks through a configuration written for the trial alone (`signoff run build/trial.toml --only drc,lvs,abutment,lef`, not committed), and failed its drc check on two shapes. One was a GatPoly neck under Gat.a at (8.61, 1.105), where a poly pad one column to the left of a split gate's line was joined by a strap that stopped at the line's near edge, so pad and line met only over the 0.09 um by which the line end reached into the pad. The strap now spans the whole line on either side (tests/test_devices.py has the case), which leaves apt_dfsbp_1's GDS byte for byte as it was and changes the candidate's routing. The other was a Metal1 neck under M1.a (0.16 um) at (7.03, 1.157), where a poly contact's pad, a horizontal wire and a vertical wire met over the spare slot between N1 and N10; its cause was not found. The layout of seed 5 after the fix passed drc, lvs, abutment and lef in the same trial configuration. Listed in the central block, though, that layout stalled the block's detailed router: after 9 iterations it still had 23 to 29 faults, nearly all Metal2 spacing beside apt_edfrbp_1's DE pin against the cell's own Metal2, on the buffered select nets that drive DE, and the run was stopped in its tenth iteration after 18 minutes of detailed routing (8 threads). DE's Via1 landing there sat 0.54 um from CLK's, and both pins' access spans cover the same Metal2 tracks (4.495 to 5.715 um). Seed 4 of the same description landed DE 0.85 um from CLK, and the block routed with it. The build's pin access check measures each pin alone and does not see two pins that compete for the same tracks; that check is not written yet and stands in signoff/pending.

With the wide mux the router closed seeds 2 and 4 of 0 to 5, in 134 and 85 routing rounds (126 and 93 s of one core); seeds 0, 1, 3 and 5 ran all 8 pad rounds in 243 to 289 s and still clashed on master_n, clk_p, d_in and slave_n. The layout of seed 2 (as described at b46dcbe) failed signoff's drc and abutment checks on one Metal2 notch under M2.b (0.21 um) at (16.197, 2.082), where the corners of two nets' Metal2 jogs came within 0.11 um diagonally; its cause in the router is not found yet and stands in signoff/pending. The layout of seed 4 passed drc, lvs, abutment, lef, original and pex, landed DE 1.03 um from CLK, and routed in the central block.

With the skewed clock buffers the first router closed seed 1 alone of 0 to 5; seeds 0 and 2 to 5 ran all 8 pad rounds and still clashed on clk_n, master, d_in and clk_p. Its layout of seed 1 closed in 205 routing rounds and about 180 s of one core and left 2 of the 44 vertical Metal2 tracks over the cell clear (14.32 um2 of Metal2). The conflict-table router closed this description for every seed of 0 to 7 before the Metal2 band, for 5 of 8 with it while every Via1 pad stood upright, and for every seed again since a pad may lie flat (section Routing seeds). The cell was built with route_seed 5 until 7fabfa5, which closed in 134 routing rounds before the band and leaving none of the 44 tracks clear (15.76 um2 of Metal2), and with the band at d68f6e8 closes in 196 rounds, with no diffusion break, and leaves 7 of the 44 tracks clear (13.44 um2 of Metal2, 10.18 um2 horizontal and 3.26 um2 vertical). Its layouts of seeds 1, 2 and 5 passed drc, lvs, abutment, lef and original in a trial configuration (`signoff run` on a configuration under build/ that is not committed). A script that is not committed extracted each with `signoff extract` and ran the plain transient of tests/test_datasheet.py on it, which gave CLK to Q of 258.6 and 240.1 ps, 257.7 and 236.0 ps, and 251.6 and 235.7 ps, against 253.9 and 239.2 ps for the first router's layout. The access spans of seed 5 were 1.73 um for DE (3.985 to 5.715 um) and 0.965 um for CLK (4.75 to 5.715 um), with their Via1 landings 1.02 um apart, 1.38 um for D, 0.965 um for RESET_B, 1.505 um for Q and 1.73 um for Q_N. With the band they are 1.89 um for DE (0 to 1.89 um) and 1.475 um for CLK (4.495 to 5.97 um), with their Via1 landings 0.51 um apart, 1.125 um for D, 0.965 um for RESET_B, 1.505 um for Q and 0.965 um for Q_N; the central block routed with them to zero violations in 5 detailed-route iterations (`make block` at d68f6e8, 1,228 vias and a Metal2 capacity of 3,489 against 1,242 and 3,503 at 8c8559a). Since 7fabfa5 the cell is built with route_seed 3, which closes in 230 routing rounds with no diffusion break and leaves 2 of the 44 tracks clear (13.58 um2 of Metal2, 11.16 um2 horizontal and 2.43 um2 vertical). Its access spans are 2.75 um for DE (3.73 to 6.48 um) and 2.24 um for CLK (3.73 to 5.97 um), with their Via1 landings 1.02 um apart, 1.38 um for D, 3.005 um for RESET_B, 1.505 um for Q and 0.965 um for Q_N. The central block routed with it to zero violations after 6 detailed-route iterations in `.ci/run` at 492d4d9 (section Routing seeds).

## Listed misses

A test of ours that fails stays in, marked as an expected failure, so that CI shows it without failing. None is listed now. tests/test_route.py::test_flop_closes_with_another_series_of_turns, which routes apt_dfsbp_1 with route seed 4, was listed twice: until the conflict-table router closed that seed, and again from the Metal2 band along the VSS edge until a Via1 pad could lie flat beside it (section Routing seeds).
