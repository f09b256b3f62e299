apt_dfsbp_1
===========

apt_dfsbp_1 is a positive-edge D flop with an asynchronous active-low set (SET_B) and both outputs, Q and Q_N. Its timing, power and function tables are in its datasheet, `doc/datasheets/apt_dfsbp_1.rst <../datasheets/apt_dfsbp_1.rst>`_, and its description is cells/apt_dfsbp_1.py.

Circuit
-------

The slave node holds the complement of Q, so Q is one inverter after the slave and Q_N two. The set is kept out of the path from CLK to Q: SET_B forces the input NAND (d_in high), pulls the master up through P8 while N8 opens the master keeper, and forces the slave keeper's NAND, which pulls the slave low while CLK is low. The inverter on D gives the master the polarity that this needs. The cell has 36 transistors.

+-------------------------------+------------------+---------------------------------+
| Stage                         | Devices          | Widths (um), PMOS over NMOS     |
+===============================+==================+=================================+
| clock buffers clk_n, clk_p    | P0, N0, P1, N1   | 1.12 over 0.74                  |
+-------------------------------+------------------+---------------------------------+
| D inverter and input NAND     | P2 to P4, N2 to  | 0.42                            |
| with SET_B (d_in)             | N4               |                                 |
+-------------------------------+------------------+---------------------------------+
| master gate and keeper, set   | P5 to P8, N5 to  | 0.42                            |
| pull-up                       | N8               |                                 |
+-------------------------------+------------------+---------------------------------+
| master_n inverter and slave   | P9, N9, P10, N10 | 1.12 over 0.74                  |
| gate                          |                  |                                 |
+-------------------------------+------------------+---------------------------------+
| slave keeper with the NAND    | P11 to P14, N11  | 0.42                            |
| of SET_B                      | to N14           |                                 |
+-------------------------------+------------------+---------------------------------+
| Q, and Q_N through q_n_pre    | P15, N15, P17,   | 1.12 over 0.74 (q_n_pre 0.42)   |
|                               | N17 (P16, N16)   |                                 |
+-------------------------------+------------------+---------------------------------+

The price of the fast Q is elsewhere. A falling D passes an inverter and a NAND with two 0.42 um NMOS in series before the master, so its setup is 40 ps longer than the kit flop's at tt (208.0 against 168.0 ps at 18.6 ps slews). Q_N is two inverters after the slave, so CLK to Q_N is slower than CLK to Q (260.8 ps rising and 277.7 ps falling at 0.0966 ns and 23.4 fF, tt). A wider input NAND (0.74 um NMOS) was tried with the first router and did not route.

Layout
------

The cell is 28 sites wide (13.44 um, 50.80 um2, against 52.62 um2 for sg13g2_dfrbp_1). The two gates that pass the master's state (P5 over N5, P7 over N6) are split columns, so d_in, master and master_fp share diffusion in both rows, and the cell needs three diffusion breaks. It is built with route_seed 1, which closes in 155 routing rounds and leaves none of the 32 vertical Metal2 tracks over the cell clear, with 11.58 um2 of Metal2 (8.36 um2 horizontal and 3.22 um2 vertical). The VSS Via1 on the lowest track row lays its Metal2 pad flat, beside the Metal2 band (doc/retention.rst). The build at 7fabfa5 (``python -m aptflopgen build apt_dfsbp_1``) gave these pin access spans:

+-------+-----------------------+----------+
| Pin   | Access span (um)      | Width    |
+=======+=======================+==========+
| CLK   | 0.67 to 2.145         | 1.475    |
+-------+-----------------------+----------+
| D     | 0.67 to 2.145         | 1.475    |
+-------+-----------------------+----------+
| SET_B | 4.495 to 9.795        | 5.3      |
+-------+-----------------------+----------+
| Q     | 10.105 to 11.58       | 1.475    |
+-------+-----------------------+----------+
| Q_N   | 12.4 to 13.44         | 1.04     |
+-------+-----------------------+----------+

CLK and D share four Metal2 tracks of the platform, and the central block routes with them. route_seed 7 gives a worse edge of CLK to Q 0.3 ps under route_seed 1's, and route seed 0 closes in fewer rounds, but the block's detailed router did not clear Metal2 faults beside the D and CLK pins of either (doc/router.rst, section Routing seeds). The first router closed this order for route seed 6 alone of 0 to 7.

Figures
-------

At 20 fF and a 100 ps clock slew, CLK to Q is 225.6 ps rising and 218.1 ps falling at tt against 244.2 and 237.4 ps for sg13g2_dfrbp_1, and 338.9 and 327.5 ps at ss against 368.0 and 364.0 ps, so the goal of design review row 23 is met on both edges at both corners. The energy of a clock cycle is 2 to 15 % higher than the kit flop's, as both libraries book it by state (doc/characterisation.rst). These are the figures of the datasheet that ``make views`` wrote at 7fabfa5, against the kit libraries that 91f3fc1 committed.

tests/test_datasheet.py compares the datasheet's CLK to Q of the cell and of sg13g2_dfrbp_1 with a plain ngspice transient on the extracted netlist (100 ps clock ramp, 20 fF on each output, 1 ps step) and fails past 1 %. It also fails when a committed page or picture differs from what the writer makes of the committed libraries and the current build.

``signoff run signoff/central.toml`` ended SIGNOFF PASS on these views in ``.ci/run`` on a clean clone of 7f36665 (drc, lvs, abutment, lef, original, pex, rebuilt, routed, logic, liberty and arcs).
