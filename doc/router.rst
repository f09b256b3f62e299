Layout generator and router
===========================

A cell is described once, in cells/CELL.py, as a transistor netlist with a column order: each column holds a PMOS over an NMOS that share a gate line, or a spare slot. The generator places the columns on the kit's 0.48 um site grid between the shared Metal1 rails, merges diffusion between neighbours that share a net and breaks it where they do not, and then routes every net on Metal1 and Metal2. Every width, space and enclosure comes from the rule table in aptflopgen/rules.py, which reads the kit's rules and row template. The build (``python -m aptflopgen build [CELL ...]``) writes these files for each cell:

+------------------------+------------------------------------------------+
| File                   | Committed                                      |
+========================+================================================+
| build/gds/CELL.gds     | no                                             |
+------------------------+------------------------------------------------+
| build/cdl/CELL.cdl     | as cdl/CELL.cdl, copied by ``make views``      |
+------------------------+------------------------------------------------+
| build/lef/CELL.lef     | as lef/CELL.lef, copied by ``make views``      |
+------------------------+------------------------------------------------+
| build/report/CELL.json | no                                             |
+------------------------+------------------------------------------------+

The build prints the cell's width in sites, its area, its Metal2 area (horizontal and vertical apart), the vertical Metal2 tracks of the platform left clear over it, each pin's access span and the router's figures. It never writes cdl/ or lef/, so signoff judges the committed views, and its rebuilt check fails when either differs from the one just built. A description that is not valid Python, or that fails when it runs, stops its cell's build with one line naming the file. ``python -m aptflopgen build CELL --seed N --out DIR`` routes the cell with route seed N and writes the same files under DIR, so the views that signoff compares are left alone.

Routing
-------

The router works on a grid of contact columns and Metal1 tracks. Each net is routed by A* from its tree to the nearest pending terminal, and each terminal takes one of its legal contacts on the way. Nets negotiate for space as in PathFinder: every round rips up and routes each net again in an order that the route seed shuffles, sharing a place with another net costs more as the rounds go on, and a place that stayed congested keeps a history cost that every later round pays. Contact cuts and poly are never shared. A cell closes when a round ends with no clash, and fails after 480 rounds. The build prints a progress line on stderr every ten rounds with the count of nets still in conflict.

Each Via1 place is two edges of the routing graph, one with the Metal2 pad upright (0.2 by 0.29 um) and one with it flat (0.29 by 0.2 um), so the router chooses the pad's direction as it chooses a contact. On the lowest track row (0.53 um) only the flat pad keeps out of the Metal2 band along the VSS edge (doc/retention.rst): its lower edge lies 0.43 um over the VSS edge, clear of the band's 0.405 um, where an upright pad would come to 0.385 um. tests/test_route.py cages a net onto that row and onto a row where only the upright pad fits (a flank gap of 210 nm, and 209 nm fails).

The schedule is one pass of 480 rounds. The present cost of sharing starts at 0.5, grows by 1.1 a round and is capped at 200, and every round in which a place clashes adds one to its history, which costs 500 on a wire place and 400 on a Via1 pad. The schedule was chosen by counting closing route seeds over about twenty variants (growth, cap, history, passes, which nets are routed again) with a sweep script that is not committed, so its counts are not given here. The seed table below measures the schedule that was kept.

Conflict table
--------------

Before the first round the router lists every shape it may draw (each wire edge, via, pad direction, contact choice and pin landing keep-out) and, the first time a shape is drawn, the edges and contact choices that it comes too close to, from the spacing rules that the router's planes apply (aptflopgen/conflicts.py). Each edge and contact choice keeps a count of the nets whose drawn shapes come too close to it, updated at every commit and rip-up, so the search reads a count in place of querying geometry. The clashes that decide whether a round closed are still read from the planes at the end of every round, so a wrong table shows as a clash that never goes away, not as a bad layout.

tests/test_conflicts.py compares the table with the planes for every edge and contact choice of every net of a routed latch, flat Via1 pads included, and checks each spacing at and one nanometre under its rule in both orders.

Routing seeds
-------------

``python -m aptflopgen seeds apt_dfsbp_1 apt_edfrbp_1 --jobs 2`` routed each cell with route seeds 0 to 7 at 7fabfa5, two builds at once on 2 cores of an AMD EPYC host (``taskset -c 0,1``). The plan asks for at least four of eight.

+--------+----------------------------------+-------+------------------------+-------+
| Seed   | apt_dfsbp_1                      | CPU s | apt_edfrbp_1           | CPU s |
+========+==================================+=======+========================+=======+
| 0      | closed in 129 rounds             | 14.4  | closed in 328 rounds   | 46.3  |
+--------+----------------------------------+-------+------------------------+-------+
| 1      | closed in 155 rounds             | 16.7  | closed in 160 rounds   | 26.9  |
+--------+----------------------------------+-------+------------------------+-------+
| 2      | not closed after 480; master     | 46.5  | closed in 176 rounds   | 27.1  |
+--------+----------------------------------+-------+------------------------+-------+
| 3      | not closed after 480; SET_B      | 44.5  | closed in 230 rounds   | 34.0  |
+--------+----------------------------------+-------+------------------------+-------+
| 4      | closed in 446 rounds             | 46.1  | closed in 209 rounds   | 29.6  |
+--------+----------------------------------+-------+------------------------+-------+
| 5      | closed in 152 rounds             | 17.3  | closed in 134 rounds   | 20.7  |
+--------+----------------------------------+-------+------------------------+-------+
| 6      | not closed after 480; clk_p      | 41.2  | closed in 342 rounds   | 50.1  |
+--------+----------------------------------+-------+------------------------+-------+
| 7      | closed in 213 rounds             | 24.0  | closed in 264 rounds   | 41.7  |
+--------+----------------------------------+-------+------------------------+-------+
| Closed | 5 of 8                           |       | 8 of 8                 |       |
+--------+----------------------------------+-------+------------------------+-------+

A seed that does not close ends with one or two pairs of nets still clashing in Metal1 or Metal2 (the net named is the one with the most clashing places at the end), and the pairs change from round to round, so it runs out of rounds rather than failing on one spot that cannot be routed. Every seed closed or failed in the same number of rounds as at 04a71e1, before the Metal2 band. With the band and every pad upright (d68f6e8) the same command closed 2 of 8 and 5 of 8, which is why the router now lays pads flat.

A cell is built with the closing seed whose worse edge of CLK to Q is the least, provided its layout routes in the central block. ``python -m aptflopgen seeds CELL ... --measure`` writes every closing layout under build/seeds/CELL/SEED, extracts it with ``signoff extract`` (signoff/central.toml with ``-D views=build/seeds/CELL/SEED``), and runs the plain CLK to Q transient of aptflopgen/clock_to_q.py on the netlist (100 ps clock slew, 20 fF on Q and Q_N, tt). It also prints, for each pair of pins, the platform's vertical Metal2 tracks (0.42 um pitch) that both access spans reach. ``python -m aptflopgen seeds apt_dfsbp_1 apt_edfrbp_1 --jobs 2 --measure`` gave these figures at 7fabfa5 on the same 2 cores, in 295 s of wall time:

+--------------+------+-------------------+-------------------+------------------------------------------------+
| Cell         | Seed | CLK to Q rise, ps | CLK to Q fall, ps | Pins sharing tracks                            |
+==============+======+===================+===================+================================================+
| apt_dfsbp_1  | 0    | 225.7             | 220.0             | CLK and SET_B 3, CLK and D 2, D and SET_B 2    |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_dfsbp_1  | 1    | 225.9             | 218.8             | CLK and D 4                                    |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_dfsbp_1  | 4    | 227.4             | 221.0             | Q and Q_N 2                                    |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_dfsbp_1  | 5    | 230.8             | 223.7             | CLK and D 2                                    |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_dfsbp_1  | 7    | 225.6             | 218.4             | CLK and D 4, Q and Q_N 4                       |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 0    | 254.7             | 239.9             | D and DE 3                                     |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 1    | 258.6             | 240.1             | CLK and DE 3, D and DE 2                       |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 2    | 257.7             | 236.0             | CLK and DE 1                                   |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 3    | 251.1             | 233.2             | CLK and DE 6                                   |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 4    | 252.0             | 237.1             | CLK and DE 4, Q_N and RESET_B 3                |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 5    | 251.6             | 235.7             | CLK and DE 2, Q_N and RESET_B 3                |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 6    | 255.4             | 238.8             | CLK and DE 4, D and DE 3                       |
+--------------+------+-------------------+-------------------+------------------------------------------------+
| apt_edfrbp_1 | 7    | 254.5             | 237.5             | CLK and DE 3                                   |
+--------------+------+-------------------+-------------------+------------------------------------------------+

Every closing seed has two pins that share tracks, so sharing alone could not pick a seed, and the central block decided between the fastest. Each trial ran ``make block`` in a copy of the tree whose lef/ and build/gds held the two seeds' views, on 2 cores of its own, with lib/aptflop_tt.lib as d68f6e8 committed it:

+-------------+--------------+------------------------------------------------------------------------------+
| apt_dfsbp_1 | apt_edfrbp_1 | Detailed routing                                                             |
+=============+==============+==============================================================================+
| 7           | 3            | 1 to 11 faults from the 12th iteration on, ended after the 58th with one     |
+-------------+--------------+------------------------------------------------------------------------------+
| 7           | 5            | 1 to 13 faults from the 7th iteration on, ended after the 51st with one      |
+-------------+--------------+------------------------------------------------------------------------------+
| 1           | 3            | zero violations after the 16th iteration (181 s)                             |
+-------------+--------------+------------------------------------------------------------------------------+
| 0           | 3            | 13 to 50 faults from the 8th iteration to the 45th, stopped during the 46th  |
+-------------+--------------+------------------------------------------------------------------------------+

With apt_dfsbp_1's seeds 7 and 0 the faults were Metal2 spacing faults and shorts between the cell's own Metal2 and the nets on its D and CLK pins (and SET_B's with seed 0). apt_dfsbp_1 is therefore built with route_seed 1, 0.3 ps slower on its worse edge than seed 7, and apt_edfrbp_1 with route_seed 3, the least worse edge of its closing seeds. The central block with the views of 7fabfa5 routed to zero violations after 6 iterations in ``.ci/run`` at 492d4d9. The build's pin access check measures each pin alone and does not see two pins that compete for the same tracks; that check stands in signoff/pending (``shared_pin_tracks``).

Cost of a build
---------------

The first router had no conflict table and queried the planes in its search. One build of each cell by it and by the present router ran at once, one core each (``taskset``), with ``python -m aptflopgen build CELL --seed N --out DIR`` at each commit; the CPU seconds are route_cpu_s of the build report. The present builds are those of 366988b, whose router lays Via1 pads flat, while trial blocks ran on six other cores of the host:

+-------------------------------------------------+----------------+-------+-------+
| Build                                           | Routing rounds | CPU s | Ratio |
+=================================================+================+=======+=======+
| apt_dfsbp_1 at 7003a56, first router, seed 6    | 173            | 99.8  |       |
+-------------------------------------------------+----------------+-------+-------+
| apt_dfsbp_1 at 366988b, seed 1                  | 155            | 13.9  | 0.139 |
+-------------------------------------------------+----------------+-------+-------+
| apt_dfsbp_1 at 366988b, seed 7                  | 213            | 23.0  | 0.230 |
+-------------------------------------------------+----------------+-------+-------+
| apt_edfrbp_1 at 8a5b455, first router, seed 1   | 205            | 177.0 |       |
+-------------------------------------------------+----------------+-------+-------+
| apt_edfrbp_1 at 366988b, seed 3                 | 230            | 33.3  | 0.188 |
+-------------------------------------------------+----------------+-------+-------+

Each cell stays under a quarter of the first router's time. The first router closed each cell for a single seed of those tried (apt_dfsbp_1 seed 6 of 0 to 7, apt_edfrbp_1 seed 1 of 0 to 5) and was left for that reason and for its cost. A profile of the router at 04a71e1 was read with a script that is not committed, so its shares are not given here.
