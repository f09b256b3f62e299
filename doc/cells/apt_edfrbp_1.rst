apt_edfrbp_1
============

apt_edfrbp_1 is a positive-edge D flop with a data enable (DE) and an asynchronous active-low reset (RESET_B), with both outputs, Q and Q_N. It stands in for sg13g2_dfrbp_1 with sg13g2_mux2_1 in front of its D. Its timing, power and function tables are in its datasheet, `doc/datasheets/apt_edfrbp_1.rst <../datasheets/apt_edfrbp_1.rst>`_, and its description is cells/apt_edfrbp_1.py.

Circuit
-------

An AOI mux in front of the master takes D while DE is high and the slave's state while DE is low, so the clock is never gated. The slave node holds the complement of Q as in apt_dfsbp_1, so Q is one inverter after it and Q_N two. Reset acts through the NAND of the master and RESET_B that drives the slave gate, which holds master_n high whatever the master holds, and through P16, which pulls the slave high while N16 cuts the slave keeper. The cell has 40 transistors.

+-------------------------------+---------------------+----------------------------------------+
| Stage                         | Devices             | Widths (um)                            |
+===============================+=====================+========================================+
| clock buffers clk_n, clk_p    | P0, N0, P1, N1      | P0 0.84, N0 0.89, P1 1.12, N1 0.42     |
+-------------------------------+---------------------+----------------------------------------+
| DE and D inverters            | P2, N2, P3, N3      | 0.42                                   |
+-------------------------------+---------------------+----------------------------------------+
| mux, d_in                     | P4 to P7, N4 to N7  | P4 1.12, N4 0.89, P5 and P7 0.84,      |
|                               |                     | N5 and N7 0.64, P6 and N6 0.42         |
+-------------------------------+---------------------+----------------------------------------+
| master gate and keeper        | P8 to P10, N8 to    | 0.42                                   |
|                               | N10                 |                                        |
+-------------------------------+---------------------+----------------------------------------+
| NAND of master and RESET_B    | P11, P12, N11, N12  | P11 0.42, P12 1.12, N11 and N12 0.89   |
+-------------------------------+---------------------+----------------------------------------+
| slave gate                    | P13, N13            | 1.12 and 0.89                          |
+-------------------------------+---------------------+----------------------------------------+
| slave keeper and reset        | P14 to P16, N14 to  | 0.42                                   |
| pull-up                       | N16                 |                                        |
+-------------------------------+---------------------+----------------------------------------+
| slave_n, Q and Q_N            | P17 to P19, N17 to  | slave_n 0.42, Q and Q_N 1.12 over 0.74 |
|                               | N19                 |                                        |
+-------------------------------+---------------------+----------------------------------------+

The NAND's NMOS and the slave gate's N13 are 0.89 um, the widest the row allows, because they pull the slave low on the way from CLK to a rising Q. The clock buffers are skewed for the rising CLK: N0 and P1 make clk_n fall and clk_p rise, which open the slave gate, while P0 and N1 act only on the falling CLK. The D and DE branches of the mux are wide because their two-high stacks charge d_in and its wiring before the clock edge, and P6 and N6, whose gates are on the slave, stay narrow to keep load off it. P5 and N5, and P7 and N7, share split columns, whose gate pads leave room for 0.84 um over 0.64 um but not for 1.12 over 0.64 or 0.84 over 0.89.

These widths came from two studies on extracted netlists of earlier layouts, one of the setup of D and DE and one of CLK to Q. Their scripts and decks are not committed, so their figures are not given here. The first found the slow setup in the mux's stacked 0.42 um PMOS, and the second found most of the CLK to Q lost in the wiring of clk_n, clk_p and the slave.

Layout
------

The cell is 38 sites wide (18.24 um, 68.95 um2, against 70.76 um2 for sg13g2_dfrbp_1 with sg13g2_mux2_1), over the 34 sites aimed for (signoff/pending, ``apt_edfrbp_1_sites``). The slave gate's halves are too wide to split one column, so P13 and N14 stand alone over continued diffusion, and the order has eleven spare slots and no diffusion break. Shorter orders of 31 to 35 sites, with a reset inverter in place of the NAND, with an OAI mux or without split columns, did not close for any seed tried with the first router, with the clashes left on the master and its clocks.

The cell is built with route_seed 3, which closes in 230 routing rounds and leaves 2 of the 44 vertical Metal2 tracks over the cell clear, with 13.58 um2 of Metal2 (11.16 um2 horizontal and 2.43 um2 vertical). The build at 7fabfa5 (``python -m aptflopgen build apt_edfrbp_1``) gave these pin access spans:

+---------+-----------------------+----------+
| Pin     | Access span (um)      | Width    |
+=========+=======================+==========+
| D       | 0 to 1.38             | 1.38     |
+---------+-----------------------+----------+
| CLK     | 3.73 to 5.97          | 2.24     |
+---------+-----------------------+----------+
| DE      | 3.73 to 6.48          | 2.75     |
+---------+-----------------------+----------+
| RESET_B | 11.635 to 14.64       | 3.005    |
+---------+-----------------------+----------+
| Q_N     | 14.695 to 15.66       | 0.965    |
+---------+-----------------------+----------+
| Q       | 16.735 to 18.24       | 1.505    |
+---------+-----------------------+----------+

The Via1 landings of CLK and DE are 1.02 um apart, and their spans share six Metal2 tracks of the platform. Every closing seed has DE sharing tracks with another pin, and route_seed 3, the closing seed with the least worse edge of CLK to Q, routes in the central block (doc/router.rst, section Routing seeds). An earlier layout whose DE landing sat 0.54 um from CLK's stalled the block's detailed router beside DE (doc/block.rst). Another earlier layout, with route seed 2 of the first router, left a Metal2 notch under M2.b where two nets' jog corners met diagonally; its cause was not found (signoff/pending, ``metal2_jog_notch``).

Figures
-------

The datasheet compares the cell with the pair: sg13g2_dfrbp_1 as characterised here, with the delays of the extracted sg13g2_mux2_1 from ``python -m aptflopgen pair`` added in front of D and DE. The pair's energy and leakage leave the mux's own out.

+------------------------------+-----------+-----------+-----------+-----------+
| Figure                       | Ours tt   | Pair tt   | Ours ss   | Pair ss   |
+==============================+===========+===========+===========+===========+
| CLK to Q rise (ps)           | 250.6     | 244.2     | 383.5     | 368.0     |
+------------------------------+-----------+-----------+-----------+-----------+
| CLK to Q fall (ps)           | 232.3     | 237.4     | 351.3     | 364.0     |
+------------------------------+-----------+-----------+-----------+-----------+
| Setup of D (ps)              | 250.0     | 268.7     | 410.0     | 432.1     |
+------------------------------+-----------+-----------+-----------+-----------+
| Setup of DE (ps)             | 245.2     | 302.2     | 423.0     | 489.9     |
+------------------------------+-----------+-----------+-----------+-----------+
| Hold of D (ps)               | -92.4     | -90.8     | -137.8    | -135.6    |
+------------------------------+-----------+-----------+-----------+-----------+
| Leakage, mean (pW)           | 566.6     | 507.8     | 2673.9    | 2595.2    |
+------------------------------+-----------+-----------+-----------+-----------+

CLK to Q is at 20 fF and a 100 ps clock slew, setup and hold at 18.6 ps on both pins. These are the figures of the datasheet that ``make views`` wrote at 7fabfa5, against the kit libraries that 91f3fc1 committed. The setup goal is met for both pins at both corners. CLK to Q rises 6.4 ps slower than the kit flop's at tt and 15.5 ps at ss, which misses the goal of design review row 23 and stays in signoff/pending (``apt_edfrbp_1_clock_to_q``). No closing route seed of 0 to 7 meets it (doc/router.rst, section Routing seeds), so what remains is in the circuit or the column order. The energy of a clock cycle is 19 to 20 % above the kit flop's alone at tt, and RESET_B to Q is 274.0 ps at 0.0966 ns and 23.4 fF, tt.
