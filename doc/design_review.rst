Design review
=============

The plan of the first release was read three times before design work, and
once more after its changes. Each finding is kept here with the case that
fails, its severity, what we changed and what covers it now. Rows whose part
is not built yet stay open and have a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Characterisation at about 1,000 transients a cell and corner takes CI past 60 minutes on 2 cores.
     - high
     - Several trials in each transient, a budget per cell and corner, constraints resolved to 10 %.
     - Open: ``release:characterisation_budget``. ``make benchmark`` at ec93932 characterised the extracted sg13g2_dfrbp_1 on 2 cores in 98 transients (56 delay, 40 constraint, 2 others) and 154.7 CPU s at tt, 148.6 CPU s at ss, against 150 (doc/characterisation.rst, section Cost). In ``.ci/run`` on 2 cores the redrawn apt_dfsbp_1 took 165.5 to 198.3 CPU s at tt and 152.1 to 204.6 CPU s at ss over three runs (2d74cd7, 0c1baa7, 0e5d981). Eight clock cycles of it take 0.95 to 1.48 CPU s at the fastest index slew and 4.22 to 5.23 s at the slowest (``python -m aptflopgen cycles``, one thread, four runs at once at 0e5d981). In ``.ci/run`` on 2 cores at 7a8a82f apt_dfsbp_1 took 199.2 and 164.6 CPU s (tt, ss) and apt_edfrbp_1 398.5 and 362.7, of which its constraint searches took 308.6 and 284.2.
   * - 2
     - An sg13_hv PMOS needs 0.62 um of NWell enclosure, so the hv balloon island does not fit the row.
     - high
     - DigiBnd over the hv cell, with the relaxed NW.c1 and NW.d1 in the rule table, proven first in DRC and LVS.
     - Open: apt_srdfrtp_hv_1 is not drawn (``release:apt_srdfrtp_hv_1``).
   * - 3
     - The block's routers skip supply nets, so VDDR routed as a signal stays open at every retention cell.
     - high
     - VDDR built by the PDN step as Metal3 stripes with Via2 onto the cells' Metal2 strips.
     - Open: the central block (``release:central_block``).
   * - 4
     - Two retention cells across a shared VSS rail put islands of different nets 0.78 um apart.
     - high
     - The VDDR pin is a full-width Metal2 strip on the VSS edge, so abutted islands join by drawing.
     - The island trial (doc/retention.rst, section The island trial): ``make island-trial`` at d68f6e8 stacks the trial cell of ``tests/cases/island_trial.py`` on itself across the shared VSS rail in signoff's abutment check, which passed with the two islands 0.78 um apart, under NW.b1, so the kit's DRC joins islands through their strips. Open for apt_srdfrtp_1 itself (``release:apt_srdfrtp_1``, ``release:island_abutment_trial``).
   * - 5
     - A master-side flop with its internal clock forced high in sleep passes the held node onto slave drains in the unpowered well.
     - high
     - The slave input gate is driven by CLK, not RETAIN.
     - Open: the retention-leakage bench of apt_mrdfrtp_1.
   * - 6
     - Entering retention with CLK low gives the master a rising edge, so a counter advances once a sleep.
     - high
     - RETAIN rises and falls with CLK high, stated in the mode table and the block sequence.
     - Open: the apt_mrdfrtp_1 sequence bench.
   * - 7
     - With reset on the slave only, Q returns to 1 after reset while Verilog and Liberty keep 0.
     - high
     - The master is reset through an always-on NOR of RESET_B and RETAIN.
     - Open: signoff logic on apt_mrdfrtp_1.
   * - 8
     - A leakage bench with every input at 0 V takes the master-side flop out of retention and measures one state twice.
     - medium
     - Controls at their retention levels, each value stored through the real sequence, the held value checked at the end, 125 C run too.
     - Open: the retention-leakage bench (``release:retention_leakage_bench``).
   * - 9
     - Save and restore within 250 ps at every corner are out of reach with devices that fit the island.
     - high
     - Binding rows of 1 ns (lv) and 5 ns (hv) with 20 fF on Q, stretch rows below them.
     - Open: the save and restore benches.
   * - 10
     - apt_srdfrtp_1 cannot be drawn in 74.8 um2 with an island and two NW.b1 clearances.
     - medium
     - Area goal derived from the rule table, 84 um2 today.
     - Open: signoff lvs area figure of apt_srdfrtp_1, which is not drawn yet. The island's limits that the goal rests on are in the rule table since d68f6e8 (``island_side_clearance`` 2.1 um, ``vdd_well_clearance`` 1.8 um, ``tests/test_island.py``).
   * - 11
     - One Metal1 channel between the diffusions cannot carry the master-to-slave crossing.
     - medium
     - Metal1 over the diffusion and Metal2 inside every flop, with the blockage reported.
     - The router and its tests; apt_dfsbp_1 drc and lvs in ``signoff/central.toml``; the build report's Metal2 split.
   * - 12
     - A kit buffer on RETAIN runs from the switched VDD, drops in sleep and clears apt_mrdfrtp_1 while the port never moved.
     - high
     - No buffers on SAVE, RESTORE and RETAIN, the nets don't-touch, and a script on the routed netlist that fails on any other terminal.
     - Open: ``release:retention_port_check``, with a case whose netlist has a buffer on RETAIN.
   * - 13
     - A continuous VDDR Metal3 stripe over a VSS rail either shorts it to VSS at a strap crossing or drops the VSS stack, and LVS still passes through the substrate taps.
     - high
     - VDDR stripes broken at every strap column and fed by straps of their own, retention cells kept out of strap columns.
     - Open: ``release:vddr_grid_trial``, requiring a VSS stack at every strap crossing.
   * - 14
     - apt_mrdfrtp_1 is cleared on wake when RESET_B is still low as RETAIN falls.
     - medium
     - RESET_B high before RETAIN falls and through RESTORE, in the mode table, the mixed sequence, the datasheet and the bench.
     - Open: ``release:mrdfrtp_reset_order``, with a case releasing RESET_B late that must lose the state.
   * - 15
     - An island 0.9 um from a side edge is 0.9 um from a kit neighbour's VDD well, against 1.8 um of NW.b1.
     - high
     - Each island keeps NW.b1 plus the largest kit side overhang (2.1 um today, ``island_side_clearance`` in the rule table) from both edges.
     - ``tests/test_rules.py`` (the clearance is NW.b1 plus 0.30 um) and ``tests/test_island.py`` (an island one grid step past the clearance fails); ``make island-trial`` at d68f6e8, whose island stands at the left limit exactly, passed signoff abutment beside sg13g2_dlhq_1 and sg13g2_slgcp_1 in every flip, and a probe one grid step past the bottom, top and left limits gave NW.f and NW.b1 markers. Open for apt_srdfrtp_1's own island (``release:island_abutment_trial``).
   * - 16
     - 150 transients a cell and corner is short, and slow-slew transients cost about four times the fast ones.
     - high
     - Budget in CPU seconds, transients fitted to their slews, searches seeded from neighbours, both data edges in one transient.
     - ``aptflopgen.characterize`` and ``aptflopgen.searches``: a delay transient holds two clock edges and the forcing edge in the slowest state, each followed by the output's settling time for its load; the eight loads of a slew share one ngspice session; searches are seeded from their neighbours and aim their trials by the push-out; both data edges and every constraint of a table point share each transient of a load; step settings checked against 1 ps by ``make benchmark``. Open: ``release:characterisation_budget``, 154.7 CPU s at tt (row 1).
   * - 17
     - Antenna repair hangs a diode to the switched VDD on RETAIN, which clamps it in sleep.
     - medium
     - Antenna repair kept off the retention controls, and the netlist script fails on any extra terminal.
     - Open: ``release:retention_port_check``, with a case that has a diode on RETAIN.
   * - 18
     - signoff's default neighbours overhang by 0.24 um, so an island placed for them fails beside sg13g2_o21ai_1 only in a block.
     - medium
     - The ``abuts`` list names the kit cells with the largest side overhang; a rule-table test that it is 0.30 um.
     - ``library.abuts`` in ``signoff/central.toml`` (sg13g2_slgcp_1 on the left, sg13g2_dlhq_1 and sg13g2_slgcp_1 on the right, as the rule table measures them) and signoff abutment on apt_dfsbp_1; the same list in ``signoff/island_trial.toml``, with which ``make island-trial`` passed at d68f6e8; ``tests/test_rules.py`` checks the 0.30 um and that both lists hold those cells.
   * - 19
     - A two-row trial block cannot hold the platform's straps and proves another grid than the full block uses.
     - medium
     - The trial uses the full core with retention cells across an interior VSS rail and beside both strap columns.
     - Open: ``release:vddr_grid_trial``.
   * - 20
     - apt_edfrbp_1 and apt_dfsbp_1 need 140 to 240 CPU s a corner, mostly in slow-clock constraint searches.
     - medium
     - Fewer trial cycles for slow-clock searches, and the library sum projected from measured per-transient costs.
     - ``make benchmark`` projects the library from the costs measured on sg13g2_dfrbp_1: apt_edfrbp_1 207.8 and 197.2 CPU s, apt_sdfbp_1 213.2 and 200.0 CPU s at tt and ss, 3,043 CPU s for the nine cells at both corners against 2,700 (ec93932). Searches with a slow edge stop at 1 % of the edge. Open: ``release:characterisation_budget``. In ``.ci/run`` on 2 cores at 34f36d4 apt_edfrbp_1 took 407.4 CPU s at tt and 424.6 at ss, twice the projection; it makes fourteen searches a table point, where the projection counted ten.
   * - 21
     - A flop clean in DRC and LVS is shut in a block: other Metal2 over CLK, a pin's own Metal2 written as OBS, and a Via1 pad near the edge against a decap.
     - high
     - A reserved Via1 landing on each signal pin with other Metal2 kept off its slide of half a track each way, pin Metal2 in the PIN, pin Metal1 0.18 um from the edges.
     - The build's access report (``aptflopgen.lef.access``) and its tests; signoff abutment beside sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4 and sg13g2_decap_8 (``library.abuts``); the routed block stays open (``central:routed``). A second way a pin is shut: with route_seed 5 under the first router, apt_edfrbp_1's DE and CLK had Via1 landings 0.54 um apart over the same Metal2 tracks, and the central block's detailed router stalled at 23 to 29 faults beside DE; the cell was then built with a seed whose landings were 1.14 um apart, and the conflict-table router's route_seed 5 landed them 1.02 um apart, as route_seed 3 does, with which it is built since 7fabfa5, and a check of pins that compete for tracks is open (``release:shared_pin_tracks``). A third: the conflict-table router's layout of apt_dfsbp_1 with route_seed 0 put SET_B's access span over those of CLK and D, and the central block's detailed router stayed at 35 Metal2 faults beside CLK; the cell is built with route_seed 1, whose SET_B access lies from 4.495 to 9.795 um. ``python -m aptflopgen seeds --measure`` lists the platform Metal2 tracks that two pins' access spans share for every closing seed, and every closing seed of both cells has such a pair. In trial blocks at 7fabfa5 apt_dfsbp_1's route seeds 7 and 0 left faults beside D that the detailed router did not clear, while route_seed 1 (CLK and D on four shared tracks) and apt_edfrbp_1's route_seed 3 (CLK and DE on six) routed (doc/router.rst, section Routing seeds), so the count alone does not tell which layout stalls.
   * - 22
     - The internal net q_n and the port Q_N are one net in CDL, so LVS fails on device counts.
     - medium
     - The description check rejects names that differ only in case. The redrawn cell names the net before Q_N q_n_pre.
     - ``tests/test_netlist.py``; apt_dfsbp_1 lvs in ``signoff/central.toml``.
   * - 23
     - The extracted apt_dfsbp_1 is slower than the extracted sg13g2_dfrbp_1 in CLK to Q at tt and ss, 9 % rising and 14 to 15 % falling at 20 fF and a 100 ps clock slew, so a block that swaps the kit flop for ours loses timing.
     - high
     - CLK to Q no slower than the nearest kit cell is a goal of each cell, measured by our characteriser on both extracted netlists and shown in the datasheet, and a goal not met stays in ``signoff/pending`` with its cause. Node by node at tt, the old cell lost 4 to 7 ps in the clock inverters, 10 to 13 ps in the slave stage (the set NAND in the path) and 5 to 10 ps in the first output inverter. The cell was redrawn in the same 28 sites: the slave node holds the complement of Q, so Q is one inverter after it, and SET_B acts through the input NAND, the master pull-up and the slave keeper's NAND, out of the path from CLK to Q. Two split gate columns bring the diffusion breaks from seven to three.
     - The comparison table of ``doc/datasheets/apt_dfsbp_1.rst``; ``tests/test_datasheet.py`` checks it against a plain transient of both cells. At 0.0966 ns and 0.0234 pF, from ``python -m aptflopgen characterize``: tt rise 236.0 ps against 252.4 ps, fall 229.0 ps against 243.8 ps; ss rise 355.2 ps against 381.2 ps, fall 346.2 ps against 375.6 ps. CLK to Q_N is now the slower output (259.2 and 274.2 ps at tt, against 239.6 and 241.1 ps for the kit's Q_N), and the setup of a falling D is 40 ps longer at tt (208.0 against 168.0 ps at 18.6 ps slews). apt_edfrbp_1 misses the goal: 253.4 and 238.3 ps against 244.2 and 237.4 ps at tt, 386.9 and 361.1 ps against 368.0 and 364.0 ps at ss, at 20 fF and a 100 ps clock slew (``doc/datasheets/apt_edfrbp_1.rst``, ``release:apt_edfrbp_1_clock_to_q``).
   * - 24
     - A 64-flop block of apt_dfsbp_1 routes clean but takes 10.1 min on 2 cores against 4.9 min with sg13g2_dfrbp_1, with more vias, less Metal2 capacity and more detailed-route iterations, so the 5-minute block budget fails with the first cell.
     - medium
     - The central block reports these figures beside the same block with the kit flop, and clearing Metal2 tracks is the next routing goal once the central cells are drawn.
     - The central block (Central block, section Figures), built by ``make block`` in CI and judged by signoff's routed check. With 32 apt_dfsbp_1 at 24 % utilisation, on 2 cores at 32965b3, against the same block with sg13g2_dfrbp_1: 4 detailed-route iterations against 3, 601 vias against 487 (+23 %), 2,529 um of wire against 2,386, 538 um of Metal4 against none, Metal2 capacity 4,460 against 5,169 (-14 %), pin access 60 s against 20 s, and 188 s of flow wall time against 85 s, within the 5-minute budget. Clearing Metal2 tracks over the cell is still to do.
   * - 25
     - With ``legal`` forbidding only SAVE and RESTORE together, signoff's logic check may save, clock Q to the other value and restore with CLK low, and fail against Liberty's ff; with a ``vectors`` sequence instead, signoff simulates no constraint, and a cut restore path passes.
     - high
     - ``legal = "!SAVE & !RESTORE"`` and no vectors; the datasheet says that signoff's logic check never sees a save or restore; the power_sequence row judges the retention function; our own check compares the Liberty capacitance and energy of SAVE and RESTORE with a second simulation, and a test runs the sequence on the Verilog model.
     - Open: apt_srdfrtp_1 is not drawn (``release:apt_srdfrtp_1``, ``release:power_sequence_bench``).
   * - 26
     - apt_dfsbp_1 draws Metal2 0.43 um from its VSS edge, so a VDDR strip wide enough for a Via1 clear of the VSS rail shorts VDDR to Q when a retention cell is stacked across the rail from it; kit cells alone would pass the trial.
     - high
     - A strip at most 0.39 um wide with Metal2 tabs up to Via1 landings clear of the rail, and a band along the VSS edge, held in the rule table, that every cell keeps its other Metal2 out of; the island trial stacks the cell against apt_dfsbp_1 and apt_edfrbp_1 too.
     - ``vddr_strip_width`` (0.39 um) and ``metal2_band`` (0.405 um) in the rule table with their sources and tests one grid step past each (``tests/test_island.py``); the router keeps every cell's other Metal2 Mn.b from the strip and the build fails a layout with Metal2 in the band. ``make island-trial`` before the band failed M2.b against apt_dfsbp_1, whose VSS Metal2 came to 0.385 um over its VSS edge, and passed at d68f6e8 with both cells rebuilt. Open for apt_srdfrtp_1's own strip in central (``release:apt_srdfrtp_1``).
   * - 27
     - The budget omitted the kit reference cells, scaled signoff, layouts and tests too low, and was not measured on a slow host: a clean clone with one cell took 41.5 min on 2 cores of a 2.0 GHz host, and each further cell adds about 9 min there.
     - high
     - The kit reference libraries lib/kitref_tt.lib and lib/kitref_ss.lib (sg13g2_dfrbp_1 and sg13g2_dfrbpq_1) and the mux delays lib/kitpair_tt.json and lib/kitpair_ss.json are committed, written by ``make kitref``, and CI judges them with ``signoff run signoff/kitref.toml`` on every run without characterising them. The determinism test builds apt_dfsbp_1 once more and compares it with the GDS that ``make cells`` wrote. ``.ci/run`` prints the wall time of every stage on lines that start with ``ci:``. The router and the characteriser have targets of their own. The router's is met: with flat Via1 pads at 366988b the conflict-table router built apt_dfsbp_1 in 0.139 of the CPU time of 7003a56's router and apt_edfrbp_1 (route seed 3) in 0.188 of 8a5b455's, and it closes 5 and 8 of route seeds 0 to 7 with the Metal2 band (doc/router.rst, sections Routing seeds and Cost of a build). The characteriser's is not met yet.
     - ``.ci/run`` prints the wall time of ``make`` and ``make test``, and ``make libs`` the CPU seconds of each cell and corner, on lines that start with ``ci:`` and in the log. A clean clone of 7434f8e took 1,042 s on 2 cores with an empty HOME: ``make`` 859 s, from setting up .venv to the last sign-off, and ``make test`` 183 s. ``make libs`` took 133.2 and 146.3 CPU s for apt_dfsbp_1 at tt and ss and 295.1 and 275.6 for apt_edfrbp_1. Open: ``release:characterisation_budget``.
   * - 28
     - A balloon added to the kit's dfrbpq_1 at ss saved a stored 1 in 106 ps but needed a 112 ps SAVE pulse, and a stored 0 in 118 ps with an 83 ps pulse, so a pulse found on one value alone loses the other.
     - medium
     - save_pulse and restore_pulse bisected for both values at every corner, the larger reported, and given as minimum widths; the power-sequence bench pulses at exactly those widths.
     - Open: the benches wait for apt_srdfrtp_1 (``release:save_time_bench``, ``release:restore_time_bench``).
   * - 29
     - signoff extracts only a layout that matches its schematic, so the restore-cut fault changes the cell's description and the faulted copy is routed again; with a router that closes one seed of eight, its build most likely crashes, which signoff counts as no catch.
     - medium
     - The patch names a route seed for which the faulted description closes, a test builds the faulted copy, and the robustness count is reported for it too.
     - Open: ``release:balloon_restore_fault`` waits for apt_srdfrtp_1. The router closed 5 of 8 route seeds for apt_dfsbp_1 and 8 of 8 for apt_edfrbp_1 at 04a71e1, 2 of 8 and 5 of 8 with the Metal2 band and every Via1 pad upright at d68f6e8, and 5 of 8 and 8 of 8 again at 7fabfa5, where a pad may lie flat (doc/router.rst, section Routing seeds). A seed for the faulted description must still be searched for.
   * - 30
     - 64 apt_edfrbp_1 in a 100 um block route clean, but the flow takes 2.0 times as long as with sg13g2_mux2_1 and sg13g2_dfrbp_1, nearly all in pin access, and the global router's Metal2 capacity falls from 5,169 to 2,971, because the cell's LEF holds 88 Metal2 blockage rectangles where the kit pair has none.
     - medium
     - Metal2 confined inside the cells, with the block of our cells held to at most 1.1 times the kit cells' flow time and 0.9 times their Metal2 capacity use.
     - Open: the Metal2 work comes after the balloon flop (``release:metal2_confined``). The central block (Central block, section Figures) at 8c8559a, on 2 cores: its flow steps took 155.9 s against 70.9 s for the kit variant (2.2 times) and left a Metal2 capacity of 3,503 against 5,169.
   * - 31
     - ``make block`` with FLOW_HOME unset, or pointing where no flow is, first removes build/block and then fails inside make, so the last routed block, which signoff's routed check and the tests read, is lost to a typo.
     - medium
     - ``make block`` and ``make block-kit`` check FLOW_HOME, the listed cells' descriptions and pin roles, their LEF and GDS and lib/aptflop_tt.lib while make expands the recipe, before anything is removed, and stop with one line.
     - tests/test_cli.py runs ``make block`` and ``make block-kit`` in a copy of the project with FLOW_HOME unset, empty and pointing at a folder with no flow, with an undescribed cell listed, and with a cell's GDS missing, and checks the one line, the exit status and that the earlier block is still there.
   * - 32
     - Searched at 1 fF alone, a CLK high pulse of apt_dfsbp_1's 89.3 ps width left Q 69 % late at 23.4 fF, tt.
     - high
     - Every search result tried at all eight loads.
     - tests/test_pulse_width.py, tests/test_searches.py
   * - 33
     - The Method table said asynchronous arcs take the slowest of four CLK and D states; the slew comes from the state whose delay is slowest, and another state's can be slower.
     - medium
     - The definition says so.
     - doc/characterisation.rst, section Method
