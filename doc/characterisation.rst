Characterisation
================

Our Liberty comes from our own ngspice runs on the netlist that ``signoff extract`` writes for each cell (build/extracted/CELL.spice), with the kit's device models. ``python -m aptflopgen characterize CELL --corner tt|ss [--lib FILE]`` writes the figures to build/characterize/CORNER/CELL.json and, with ``--lib``, a Liberty library. ``make libs`` runs it for every cell at both corners into build/lib, and ``make views`` copies the result over the committed lib/aptflop_tt.lib and lib/aptflop_ss.lib.

+--------+---------+--------+-------------+
| Corner | Models  | VDD    | Temperature |
+========+=========+========+=============+
| tt     | mos_tt  | 1.20 V | 25 C        |
+--------+---------+--------+-------------+
| ss     | mos_ss  | 1.08 V | 125 C       |
+--------+---------+--------+-------------+

Method
------

Every input edge is a straight ramp. Delays are taken at 50 % and slews from 20 % to 80 %, as in the kit's Liberty, and both outputs carry the same load. Before each clock edge D (and a data enable) settles for the time an unloaded output takes, 0.6 ns at tt and 1.02 ns at ss; a fixed 0.3 ns, used first, was shorter than apt_edfrbp_1's setup at ss.

+-------------------------------+-----------------------------+------------------------------------------------------------+
| Figure                        | Grid                        | Definition                                                 |
+===============================+=============================+============================================================+
| Delay and slew of Q and Q_N   | 7 slews by 8 loads          | input slew 0.0186 to 2.5074 ns and load 0.001 to 0.3 pF,   |
| from CLK and from the         |                             | the kit's index values with 12.2 fF added; from the        |
| asynchronous pin              |                             | asynchronous pin, for each output the delay and slew of    |
|                               |                             | the state of CLK and D whose delay is the slowest, among   |
|                               |                             | all four states at the grid's four corners and elsewhere   |
|                               |                             | among those that were the slowest for Q or Q_N at one of   |
|                               |                             | them; another state can have a slower slew                 |
+-------------------------------+-----------------------------+------------------------------------------------------------+
| Setup, hold, recovery,        | 3 by 3 over the pin's and   | least offset at which the flop stores the new value and    |
| removal                       | the clock's slew (0.0186,   | CLK to Q grows by at most 10 % over its value at a long    |
|                               | 1.263 and 2.5074 ns)        | offset, with the same load on Q and Q_N, at each of the    |
|                               |                             | eight loads of the delay tables; for removal, least offset |
|                               |                             | at which Q moves by at most 10 % of the swing at each load |
+-------------------------------+-----------------------------+------------------------------------------------------------+
| Minimum pulse width           | CLK high, CLK low,          | least width by the same rules, never narrower than the     |
|                               | asynchronous pin low, over  | edge itself; for CLK the wider of the two stored levels,   |
|                               | the same 3 slews            | for the asynchronous pin the wider of CLK low and CLK high |
+-------------------------------+-----------------------------+------------------------------------------------------------+
| Pin capacitance               | 50 ps edges                 | charge from the pin's source over the swing, on edges that |
|                               |                             | switch no output; the run fails when an output moves by    |
|                               |                             | 5 % of the swing during them                               |
+-------------------------------+-----------------------------+------------------------------------------------------------+
| Leakage                       | every state of CLK, D, the  | DC operating point from all sources, started from the node |
|                               | asynchronous pin and Q      | voltages of a transient that reached the state, gmin 1e-15 |
+-------------------------------+-----------------------------+------------------------------------------------------------+
| Internal energy               | outputs as the delay        | energy from VDD over the event, less the load's CV2 on the |
|                               | tables; inputs at 50 ps     | output that rises, shared equally between Q and Q_N        |
|                               | edges                       |                                                            |
+-------------------------------+-----------------------------+------------------------------------------------------------+

The eighth load (12.2 fF) is there because signoff's arcs check compares each table between grid points too, and a light output's slew bends too much between 1 fF and 23.4 fF for interpolation. The asynchronous pin's pulse is searched with CLK held low and with CLK held high because apt_dfsbp_1 sets through different paths in the two states, and a search with CLK low alone gave a width that failed with CLK high.

A flop with a data enable (DE) is characterised with DE high except in the enable's own searches. Those run with D at the level Q does not hold, for both levels of D, and the table keeps the greater of the two. A DE edge that makes the flop take D (rising before the clock, falling after it) is judged as a setup of D is. A DE edge that makes it keep Q (falling before the clock, rising after it) is judged as removal is, by Q moving at most 10 % of the swing. The ff group of such a cell has ``next_state : "(D&DE) | (IQ&!DE)"`` and D carries ``nextstate_type : data``, which the Verilog writer reads to name D as the data of each clock path.

Energy by state
---------------

An input's energy is booked as the kit books the clock of its flops, by the state before the edge. One transient walks every input edge from every steady state (the levels of the inputs and of Q, with Q at the forced level while the asynchronous pin acts) at 50 ps and 1 fF on each output. The walk takes the first edge left from where it stands and, where none is left, the fewest edges to a state that has one: 56 edges for a flop with reset or set (12 states, 3 inputs) and 145 for apt_edfrbp_1 (24 states, 4 inputs).

Each input pin then gets one internal_power group for each level of the other inputs and of Q, whose ``when`` names them, so the groups of a pin cover every state once. Q is left out while the asynchronous pin acts, and Q_N is never named, since it is the complement of Q. An edge that moves Q is booked 0 on its pin, because the output arcs carry that whole event, so the rise of CLK that takes a new D, or the edge of the asynchronous pin that forces Q, is counted once. A power tool that weights each group by the time its ``when`` holds, as OpenSTA does, would add a group with no ``when`` in every state, so our libraries write none. The kit's own typical Liberty has such a group on each input pin beside its ``when`` groups, which a tool of that kind counts twice. Our first libraries, before 91f3fc1, had one group a pin and counted the clock's own rise twice in a cycle in which Q changes.

The falling clock edge with D away from Q costs about twice a quiet one (25.7 fJ against 12.8 to 13.4 fJ for sg13g2_dfrbp_1 in lib/kitref_tt.lib), because the master takes the new D there, so a library that books the clock's fall from quiet states alone leaves that out.

tests/test_energy.py checks the booking against a second simulation. It runs four clock cycles of each extracted cell in one plain ngspice transient (Q holds at 0, changes to 1, holds at 1, changes to 0, D moving while the clock is high, 50 ps edges, 20 fF on each output), integrates the VDD current with ngspice's own ``.meas``, and compares each cycle with what ``datasheet.cycle_energies`` reads from the Liberty by state, within 5 %. On the libraries of 7a8a82f the cells were within 0.9 % for a cycle in which Q holds and 0.4 % for one in which it changes (sg13g2_dfrbp_1: 21.85 fJ booked against 22.05 fJ simulated, and 54.95 against 54.75 fJ).

Searches and runs
-----------------

Each ngspice run has one thread and its own folder, and a pool runs as many runs at once as the process has cores. Characterisation prints a progress line on stderr every ten ngspice runs, with the transients run so far. The eight loads of one slew share one ngspice session, and every constraint of one table point shares its transients. A constraint search starts with six trials across a wide range at the first table point and with three trials around a seed elsewhere, the seed extrapolated from the entries already found. After that each round has two trials for each search, aimed where the logarithm of the push-out, interpolated between the two sides of the bracket, reaches its limit. A search stops when the bracket is within the larger of 4 ps, 1 % of the slower edge, and 10 % of the value or of half the CLK to Q delay. The table takes the passing side of the bracket.

A search judges its trials at 1 fF and at every load that the search of the same check needed at a neighbouring table point. A round is one ngspice session with a transient for each of these loads, and each transient also holds one episode at a long offset for every output edge, which gives the undisturbed delay to Q at that load. A trial passes only where it passes at every load, each load against its own undisturbed delay. Once every search of a point has stopped, one more session tries each result at the loads that its search did not judge. A search whose result fails there goes on from that result, with the load that failed worst judged as well, and its new result is tried again. A point fails after sixteen rounds or four such sessions, or when the flop never stores.

No single load serves every check. With 1 fF the output inverter drags Q across half the swing from a slave node that is only partly written, so a short CLK pulse shows no push-out until the value is lost. With more load, Q waits for the slave's keeper to resolve. At tt, a CLK high pulse of 89.3 ps, the width that the searches at 1 fF alone gave, leaves apt_dfsbp_1's Q falling 324.3 ps after CLK against 192.4 ps for a 3 ns pulse at 23.4 fF (tests/test_pulse_width.py on the libraries of a3fc4b2). ``make libs`` prints each search that judged more than 1 fF. In its run at a43f87c these were every CLK high pulse, the asynchronous pins' pulses except apt_dfsbp_1's at tt, the recovery of apt_edfrbp_1 with the two slower RESET_B ramps, and holds of a falling D or DE with the slower clock ramps. Every setup and removal was decided at 1 fF, and so was every check of the kit flops except sg13g2_dfrbpq_1's CLK high pulse at ss (``make kitref`` at a43f87c).

Two transient settings are used, and ``make benchmark`` compares each with a 1 ps step (reltol 1e-4) at one point. At ec93932 it gave:

+------------------------------+--------------------------------+--------------------------+-----------------------------------------+
| Transients                   | ngspice options                | Largest step             | Worst difference from 1 ps              |
+==============================+================================+==========================+=========================================+
| Delay, slew, energy          | gear, reltol 1e-3, trtol 0.2   | 50 ps plus 500 ps a pF   | 0.56 % at 0.0186 ns and 1 fF, 0.59 % at |
|                              |                                | of load                  | 2.5074 ns and 0.3 pF (both slews of Q)  |
+------------------------------+--------------------------------+--------------------------+-----------------------------------------+
| Constraints, the edge walk   | gear, reltol 2e-3, trtol 1     | 300 ps                   | 0.56 % on CLK to Q in the trials about  |
|                              |                                |                          | every constraint of the first table     |
|                              |                                |                          | point, no verdict changed               |
+------------------------------+--------------------------------+--------------------------+-----------------------------------------+

The Verilog models (``make verilog``) give every delay, setup, hold, recovery, removal and pulse width in their specify blocks at one point of the typical library, 0.0966 ns on every input and 0.0234 pF on every output. tests/test_verilog.py fails when a committed model differs from what the writer makes of the committed library.

Liberty files are written and read with liberty-parser (import name ``liberty``, GPL-3.0-or-later, with lark and sympy), which both writes Liberty groups and parses them in plain Python, so one package writes our libraries and reads tables from the kit's own Liberty. It writes no comments and formats arrays to six decimal places, so we put the opening comment in front of its text and format the numbers ourselves.

The kit's flops as a reference
------------------------------

The kit's Liberty is slower than the kit's own extracted netlist, so our cells are compared with the kit's flops characterised here, not with the kit's Liberty. ``make kitref`` extracts sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 (the nearest kit cell of apt_srdfrtp_1) with capacitance and no resistance (``parasitics = "c"`` in signoff/kitref.toml), characterises them at both corners into lib/kitref_tt.lib and lib/kitref_ss.lib, and measures the delays of sg13g2_mux2_1 with sg13g2_dfrbp_1's D pin as its load (``python -m aptflopgen pair``) into lib/kitpair_tt.json and lib/kitpair_ss.json, which an enable flop's datasheet adds to the flop. These files are committed, and the datasheets and tests read them. Run ``make kitref`` again after any change to the characteriser or its index grid, and commit what it writes.

CI does not characterise the kit cells. Every run of ``make`` runs ``signoff run signoff/kitref.toml`` on the committed files, and signoff simulates their arcs again on the kit's extracted cells, so a committed kit library that no longer agrees with them fails there. A change of the characteriser alone is not seen by that check until ``make kitref`` runs again. On the libraries that ``make kitref`` wrote at a43f87c, it ended SIGNOFF PASS with liberty, logic, arcs (152 of 152 items) and reference: the median error of our delays and slews against the kit's tables is 1.26 % at tt and 0.93 % at ss, within 10 %. signoff notes that the constraints lie 21 % (tt) and 26 % (ss) from the kit's at the median, which it does not judge, since definitions vary. CLK to Q at 0.0966 ns and 0.0234 pF, as that ``make kitref`` printed it:

+-----------------+--------+------+----------+---------------+------------+
| Cell            | Corner | Edge | Ours     | Kit's Liberty | Difference |
+=================+========+======+==========+===============+============+
| sg13g2_dfrbp_1  | tt     | rise | 252.4 ps | 286.6 ps      | -11.9 %    |
+-----------------+--------+------+----------+---------------+------------+
| sg13g2_dfrbp_1  | tt     | fall | 243.8 ps | 261.6 ps      | -6.8 %     |
+-----------------+--------+------+----------+---------------+------------+
| sg13g2_dfrbp_1  | ss     | rise | 381.2 ps | 429.1 ps      | -11.2 %    |
+-----------------+--------+------+----------+---------------+------------+
| sg13g2_dfrbp_1  | ss     | fall | 375.1 ps | 398.3 ps      | -5.8 %     |
+-----------------+--------+------+----------+---------------+------------+
| sg13g2_dfrbpq_1 | tt     | rise | 232.0 ps | 259.6 ps      | -10.6 %    |
+-----------------+--------+------+----------+---------------+------------+
| sg13g2_dfrbpq_1 | tt     | fall | 232.7 ps | 246.8 ps      | -5.7 %     |
+-----------------+--------+------+----------+---------------+------------+
| sg13g2_dfrbpq_1 | ss     | rise | 349.5 ps | 387.9 ps      | -9.9 %     |
+-----------------+--------+------+----------+---------------+------------+
| sg13g2_dfrbpq_1 | ss     | fall | 357.1 ps | 374.9 ps      | -4.7 %     |
+-----------------+--------+------+----------+---------------+------------+

Cost
----

The budget is 150 CPU s a cell and corner. ``make benchmark`` characterises sg13g2_dfrbp_1 at both corners on two cores (``taskset -c 0,1``), prints the transients of each kind and the CPU seconds of the ngspice processes, runs the step checks above and projects the library's sum from the measured costs. Its run at ec93932 on the AMD EPYC host, with nothing else running:

+--------+------------------+-----------------------+--------------------------+---------------+-------+--------+
| Corner | Delay transients | Constraint transients | Leakage and quiet edges  | ngspice runs  | CPU s | Wall s |
+========+==================+=======================+==========================+===============+=======+========+
| tt     | 56 (50.3 s)      | 40 (101.8 s)          | 2 (2.6 s)                | 52            | 154.7 | 88.2   |
+--------+------------------+-----------------------+--------------------------+---------------+-------+--------+
| ss     | 56 (52.4 s)      | 40 (93.2 s)           | 2 (3.0 s)                | 52            | 148.6 | 85.4   |
+--------+------------------+-----------------------+--------------------------+---------------+-------+--------+

Its projection for the nine cells at both corners was 3,043 CPU s, 25.4 minutes on two cores, against 2,700 CPU s. It counted ten searches for the enable flops, which now have fourteen, and has not been run again since, so the budget stays open in signoff/pending (``characterisation_budget``). The same characterisation varies by up to a fifth in CPU seconds from run to run on a loaded host. ``make libs`` prints the CPU seconds of each cell and corner. In ``.ci/run`` on a clean clone of a9185fa on 2 cores they were 349.2 and 419.6 for apt_dfsbp_1 at tt and ss, and 857.7 and 787.5 for apt_edfrbp_1. At 7434f8e, whose searches judged 1 fF alone, they were 133.2, 146.3, 295.1 and 275.6. The rise comes from the sessions that try each result at the other seven loads, with one transient a load for every table point, and from rounds that judge more than one load.

``python -m aptflopgen cycles CELL --slew NS`` simulates eight clock cycles of a cell's extracted netlist at tt with a 10 ps step and prints the CPU seconds, the measure behind the plan's own cost figures. For apt_dfsbp_1 at 0e5d981, four runs at once, each on its own core (``taskset -c N``, cores 2 to 5):

+----------------------+-----------+-------+-------------------------+
| CLK slew, 20 to 80 % | Transient | Step  | CPU seconds             |
+======================+===========+=======+=========================+
| 0.0186 ns            | 15.93 ns  | 10 ps | 0.95 to 1.48 in 4 runs  |
+----------------------+-----------+-------+-------------------------+
| 2.5074 ns            | 99.93 ns  | 10 ps | 4.22 to 5.23 in 4 runs  |
+----------------------+-----------+-------+-------------------------+
