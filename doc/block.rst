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

``make block`` runs synthesis first and stops when the synthesised netlist holds fewer than 32 of a listed cell. A probe at 9386a34 with ADDITIONAL_TYP_LIBS left empty stopped even earlier, in Yosys's hierarchy check, since an instantiated cell without Liberty is not part of the design there. The count is there for cells that synthesis removes: in a Yosys run with the flow's reading of our Liberty, of two apt_dfsbp_1 instances the one with both outputs open was removed, and tests/test_block.py repeats that run and checks that the count fails on it. Then the rest of the flow runs, 6_final.odb and 6_final.gds are copied to build/block, the cell counts of the final netlist go to build/block/cells.rpt and the figures below are printed. ``python -m aptflopgen block figures RUN ...`` reads them from the flow's logs of one or more runs.

Figures
-------

``make block`` and ``make block-kit`` were run on a clean clone of 32965b3, each on 2 cores (``taskset``), and the table was printed by ``python -m aptflopgen block figures build/block build/block-kit`` at c8a8b91. Both final netlists hold 85 cells: the 32 flops, 31 sg13g2_xor2_1, 2 sg13g2_xnor2_1, 4 sg13g2_nand2_1, and 7 sg13g2_buf_1 and 9 sg13g2_buf_4 from buffering and the clock tree.

+-----------------------------------------------+-------------+----------------+
| Figure                                        | apt_dfsbp_1 | sg13g2_dfrbp_1 |
+===============================================+=============+================+
| cell area (um2)                               | 2,315       | 2,373          |
+-----------------------------------------------+-------------+----------------+
| utilisation                                   | 24 %        | 24 %           |
+-----------------------------------------------+-------------+----------------+
| detailed route iterations to zero violations  | 4           | 3              |
+-----------------------------------------------+-------------+----------------+
| vias                                          | 601         | 487            |
+-----------------------------------------------+-------------+----------------+
| wire length (um)                              | 2,529       | 2,386          |
+-----------------------------------------------+-------------+----------------+
| Metal2 wire (um)                              | 779         | 1,194          |
+-----------------------------------------------+-------------+----------------+
| Metal3 wire (um)                              | 1,211       | 1,192          |
+-----------------------------------------------+-------------+----------------+
| Metal4 wire (um)                              | 538         | 0              |
+-----------------------------------------------+-------------+----------------+
| Metal2 capacity in global routing             | 4,460       | 5,169          |
+-----------------------------------------------+-------------+----------------+
| pin access in global routing, elapsed (s)     | 60          | 20             |
+-----------------------------------------------+-------------+----------------+
| global route step, elapsed (s)                | 61.0        | 20.9           |
+-----------------------------------------------+-------------+----------------+
| detailed route step, elapsed (s)              | 78.3        | 20.1           |
+-----------------------------------------------+-------------+----------------+
| every flow step, elapsed (s)                  | 153.9       | 52.7           |
+-----------------------------------------------+-------------+----------------+
| ``make`` wall time (s)                        | 188         | 85             |
+-----------------------------------------------+-------------+----------------+

Neither block uses Metal1 or Metal5 for signal wires. Our cell leaves the block 14 % less Metal2 capacity, the router moves wire up to Metal4, and the block needs 23 % more vias and 6 % more wire. Pin access takes three times as long, and the detailed router runs pin access again, so the detailed route step is almost four times as long. The flow still ends in 188 s on 2 cores, within the 5 minutes that the plan gives the block.

Both blocks meet the 2.0 ns clock at the end of the flow, with a worst setup slack of 1.15 ns for ours and 1.11 ns for the kit flops (6_finish.rpt). The two are timed with different Liberty, ours from our characteriser and the kit's own, which is slower than the kit's extracted cell, so the slacks are not a comparison of the cells.

With apt_dfsbp_1 alone the utilisation was low, since the core cannot shrink below the 100 um that the power ring needs. The placer still packs the cells to its target density of 0.65 in part of the core. By the area goals of apt_edfrbp_1 (70.8 um2) and apt_srdfrtp_1 (84 um2), banks of 32 of all three cells with this much kit logic each would fill about 89 % of the core, so the bank size or the core will have to change when they join.

With apt_edfrbp_1 listed beside apt_dfsbp_1, ``make block`` on 8 cores of this machine (an AMD EPYC host), in the commit that skewed apt_edfrbp_1's clock buffers, placed 168 cells in 5,334 um2 (55 % utilisation): the two banks of 32 flops, 62 sg13g2_xor2_1, 4 sg13g2_xnor2_1, 4 sg13g2_nand2_1, and 17 sg13g2_buf_1, one sg13g2_buf_4 and 16 sg13g2_buf_8 from buffering and the clock tree. The detailed router reached zero faults in its fifth iteration, with 1,223 vias, 5,393 um of wire (1,712 um on Metal2, 2,346 on Metal3 and 1,335 on Metal4) and a Metal2 capacity of 3,535 in global routing; the flow's steps took 86 s and ``make block`` 119 s of wall time. ``make block-kit`` at b46dcbe, on 3 cores (``taskset``), built the kit variant with 239 cells in 5,452 um2 (56 %): 64 sg13g2_dfrbp_1, 31 sg13g2_a21oi_1, 31 sg13g2_nor2_1, one sg13g2_mux2_1, 35 sg13g2_xnor2_1, 31 sg13g2_xor2_1, 4 sg13g2_nand2_1 and 42 buffers. It needed 1,457 vias and 6,187 um of wire (3,370 um on Metal2), with a Metal2 capacity of 5,169, four detailed iterations and 60 s of flow steps. Our block is 2 % smaller in cell area and uses 16 % fewer vias and 13 % less wire, and the kit variant routes in less time and leaves Metal4 almost empty. The first layout of apt_edfrbp_1 (route_seed 5, with the narrow mux) did not route there: the detailed router stayed at 23 to 29 Metal2 spacing faults beside its DE pin through nine iterations and was stopped in the tenth (README section Cells).

The conflict-table router draws both cells anew (README section Router). With its layouts (apt_dfsbp_1 route_seed 1, apt_edfrbp_1 route_seed 5), ``make block`` on 8 cores of this machine at afbf508 placed the same 168 cells in 5,334 um2 (55 %). The detailed router reached zero faults in its fourth iteration, with 1,242 vias, 5,298 um of wire (1,077 um on Metal2, 2,519 on Metal3 and 1,686 on Metal4) and a Metal2 capacity of 3,503 in global routing, and the flow's steps took 87 s. Its layout of apt_dfsbp_1 with route_seed 0 did not route there. SET_B's pin access lay over CLK's and D's, and the detailed router stayed at 35 Metal2 spacing faults and shorts beside the cell's CLK from its fifth iteration until the run was stopped after six minutes.

The via count that the log gives is the count in the routed database: tests/test_block.py counts the vias of every signal wire in build/block/6_final.odb with ``openroad -python`` and compares the two.

Sign-off
--------

In ``.ci/run`` on a clean clone of c8a8b91 on 2 cores, ``make block`` took 172 s and the routed check of ``signoff run signoff/central.toml`` passed its 3 items in 44 s, and the whole run ended SIGNOFF PASS. A run of ``signoff run signoff/central.toml --only routed -v`` on the tree committed as 32965b3 printed the items: apt_dfsbp_1 is in the block as now drawn, the kit's KLayout DRC found no violation, and LVS matched 2,744 devices over 720 instances, fillers included. signoff does not judge the block's timing, antennas or density there.
