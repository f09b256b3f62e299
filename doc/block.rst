Central block
=============

The central block places and routes every central cell in a small design on the ihp-sg13g2 platform of OpenROAD-flow-scripts, so that we see what our cells cost a real block next to the kit's own flop. CI builds it with ``make block`` and ``signoff run signoff/central.toml`` judges it in its routed check: every listed cell is in it as now drawn, and the final GDS is clean in the kit's KLayout DRC and in LVS.

Design
------

The Verilog top, block/central/central.v, is written by ``python -m aptflopgen block verilog signoff/central.toml`` (``make views``). Each cell listed under ``[library]`` in signoff/central.toml gets a bank of 32 flops. Flop i of a bank takes D from a kit XOR of Q of flop i-1 and Q_N of flop i+7 (around the bank), and flop 0 also takes the bank's data input. Its asynchronous pin comes from a kit NAND of ``arst`` and the select numbered i mod 4 (sel0 to sel3), and a cell with a data enable takes its enable from the select numbered (i + 1) mod 4. Every Q and Q_N is therefore read, and Q of the last flop is the bank's output. A new central cell joins the block by being listed there, once the block generator knows its pin roles and its kit stand-in.

+-------------------+-----------+----------------------------------------------+
| Port              | Direction | Function                                     |
+===================+===========+==============================================+
| clk               | input     | clock of every flop                          |
+-------------------+-----------+----------------------------------------------+
| arst              | input     | asynchronous set or reset, with a select     |
+-------------------+-----------+----------------------------------------------+
| sel0 to sel3      | input     | which quarter of each bank ``arst`` reaches, |
|                   |           | and the data enable of another quarter       |
+-------------------+-----------+----------------------------------------------+
| CELL_din          | input     | data into flop 0 of the bank of CELL         |
+-------------------+-----------+----------------------------------------------+
| CELL_dout         | output    | Q of the last flop of the bank of CELL       |
+-------------------+-----------+----------------------------------------------+

With ``KIT_FLOPS`` defined, the nearest kit flop stands in for each cell: sg13g2_dfrbp_1 for apt_dfsbp_1, its RESET_B on the net of SET_B, and for apt_edfrbp_1 sg13g2_dfrbp_1 behind a mux (``sel ? d : q`` in the Verilog) that keeps its own Q while the enable is low; synthesis maps the mux with the XOR in front of it, mostly into sg13g2_a21oi_1 and sg13g2_nor2_1. ``make block-kit`` builds that variant into build/block-kit for the comparison below, and CI does not run it.

Flow
----

block/central/config.mk gives the flow our committed LEF, the GDS that ``make cells`` has built and the committed typical Liberty (ADDITIONAL_LEFS, ADDITIONAL_GDS and ADDITIONAL_TYP_LIBS). The die is 135 um square with a core of about 100 um, which the platform's power ring needs, PLACE_DENSITY is the platform's 0.65, OR_SEED is 1 and the clock period is 2.0 ns (block/central/central.sdc). The platform places its own fillers and decaps after routing.

Before it removes the last block, ``make block`` checks that FLOW_HOME holds the flow's Makefile, that every listed cell has its description in cells/, pin roles for the block generator, a committed LEF and a GDS from ``make cells``, and that lib/aptflop_tt.lib is there, and it stops with one line naming what is missing. It then runs synthesis and stops when the synthesised netlist holds fewer than 32 of a listed cell. A probe at 9386a34 with ADDITIONAL_TYP_LIBS left empty stopped even earlier, in Yosys's hierarchy check, since an instantiated cell without Liberty is not part of the design there. The count is there for cells that synthesis removes: in a Yosys run with the flow's reading of our Liberty, of two apt_dfsbp_1 instances the one with both outputs open was removed, and tests/test_block.py repeats that run and checks that the count fails on it. Then the rest of the flow runs, 6_final.odb and 6_final.gds are copied to build/block, the cell counts of the final netlist go to build/block/cells.rpt and the figures below are printed. ``python -m aptflopgen block figures RUN ...`` reads them from the flow's logs of one or more runs.

Figures
-------

``make block`` and ``make block-kit`` were run at once on a clean clone of 8c8559a, each on 2 cores of this AMD EPYC host (``taskset -c 0,1`` and ``taskset -c 2,3``), and the table was printed by ``python -m aptflopgen block figures build/block build/block-kit``. Our block holds 168 cells: the two banks of 32 flops, 62 sg13g2_xor2_1, 4 sg13g2_xnor2_1, 4 sg13g2_nand2_1, and 17 sg13g2_buf_1, one sg13g2_buf_4 and 16 sg13g2_buf_8 from buffering and the clock tree. The kit variant holds 239: 64 sg13g2_dfrbp_1, 31 sg13g2_a21oi_1, 31 sg13g2_nor2_1, one sg13g2_mux2_1, 35 sg13g2_xnor2_1, 31 sg13g2_xor2_1, 4 sg13g2_nand2_1 and 42 buffers.

+-----------------------------------------------+-------------------------+----------------+
| Figure                                        | apt_dfsbp_1 and         | sg13g2_dfrbp_1 |
|                                               | apt_edfrbp_1            | and logic      |
+===============================================+=========================+================+
| cell area (um2)                               | 5,334                   | 5,452          |
+-----------------------------------------------+-------------------------+----------------+
| utilisation                                   | 55 %                    | 56 %           |
+-----------------------------------------------+-------------------------+----------------+
| detailed route iterations to zero violations  | 4                       | 4              |
+-----------------------------------------------+-------------------------+----------------+
| vias                                          | 1,242                   | 1,457          |
+-----------------------------------------------+-------------------------+----------------+
| wire length (um)                              | 5,298                   | 6,187          |
+-----------------------------------------------+-------------------------+----------------+
| Metal2 wire (um)                              | 1,077                   | 3,370          |
+-----------------------------------------------+-------------------------+----------------+
| Metal3 wire (um)                              | 2,519                   | 2,768          |
+-----------------------------------------------+-------------------------+----------------+
| Metal4 wire (um)                              | 1,686                   | 48             |
+-----------------------------------------------+-------------------------+----------------+
| Metal5 wire (um)                              | 15                      | 0              |
+-----------------------------------------------+-------------------------+----------------+
| Metal2 capacity in global routing             | 3,503                   | 5,169          |
+-----------------------------------------------+-------------------------+----------------+
| pin access in global routing, elapsed (s)     | 67                      | 23             |
+-----------------------------------------------+-------------------------+----------------+
| global route step, elapsed (s)                | 68.2                    | 24.5           |
+-----------------------------------------------+-------------------------+----------------+
| detailed route step, elapsed (s)              | 77.3                    | 36.5           |
+-----------------------------------------------+-------------------------+----------------+
| every flow step, elapsed (s)                  | 155.9                   | 70.9           |
+-----------------------------------------------+-------------------------+----------------+
| ``make`` wall time (s)                        | 185                     | 99             |
+-----------------------------------------------+-------------------------+----------------+

Neither block uses Metal1 for signal wires. Our block is 2 % smaller in cell area and needs 15 % fewer vias and 14 % less wire, since the kit variant has gates (mostly sg13g2_a21oi_1 and sg13g2_nor2_1) in front of each flop that stands in for apt_edfrbp_1. It leaves the global router 32 % less Metal2 capacity, though, and the router moves wire up to Metal4. Pin access takes three times as long, and the detailed router runs pin access again, so the flow takes 2.2 times as long. Design review row 30 holds this against the 1.1 times that the plan allows, and it stays open in signoff/pending until the Metal2 inside our cells is confined. The flow still ends in 185 s on 2 cores, within the 5 minutes that the plan gives the block.

Both blocks meet the 2.0 ns clock at the end of the flow, with a worst setup slack of 1.03 ns for ours and 0.95 ns for the kit variant (6_finish.rpt). The two are timed with different Liberty, ours from our characteriser and the kit's own, which is slower than the kit's extracted cell, so the slacks are not a comparison of the cells.

An earlier block of 32 apt_dfsbp_1 alone (clean clone of 32965b3, 2 cores) filled 24 % of the core and took 188 s against 85 s for the same block with sg13g2_dfrbp_1, with 601 vias against 487 and a Metal2 capacity of 4,460 against 5,169. The core cannot shrink below the 100 um that the power ring needs. By the area goal of apt_srdfrtp_1 (84 um2), a third bank of 32 with this much kit logic would bring the core to about 89 %, so the bank size or the core will have to change when it joins.

Two layouts of our cells did not route in this block. The first layout of apt_edfrbp_1 (route_seed 5 under the first router, with the narrow mux) left the detailed router at 23 to 29 Metal2 spacing faults beside its DE pin through nine iterations, and it was stopped in the tenth (doc/cells/apt_edfrbp_1.rst). The conflict-table router's layout of apt_dfsbp_1 with route_seed 0 put SET_B's pin access over CLK's and D's, and the detailed router stayed at 35 Metal2 spacing faults and shorts beside the cell's CLK from its fifth iteration until the run was stopped after six minutes. Trial blocks at 7fabfa5 with apt_dfsbp_1's route seeds 7 and 0 ended with Metal2 faults beside its D and CLK that the detailed router did not clear (doc/router.rst, section Routing seeds).

The via count that the log gives is the count in the routed database: tests/test_block.py counts the vias of every signal wire in build/block/6_final.odb with ``openroad -python`` and compares the two.

Sign-off
--------

In ``.ci/run`` on a clean clone of 8c8559a on 2 cores, ``make block`` took 198 s and the routed check of ``signoff run signoff/central.toml`` passed its 4 items within the 67 s of the whole sign-off, which ended SIGNOFF PASS. A run of ``signoff run signoff/central.toml --only routed -v`` on the tree committed as 32965b3, with apt_dfsbp_1 alone, printed the items: the cell is in the block as drawn then, the kit's KLayout DRC found no violation, and LVS matched 2,744 devices over 720 instances, fillers included. signoff does not judge the block's timing, antennas or density there.
