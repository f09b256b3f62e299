Retention island and the VDDR strip
===================================

A retention cell keeps its state through a power-down of the switched VDD in a latch on the always-on supply VDDR. Every PMOS with a source or drain on an always-on node must sit in an NWell tied to VDDR, since a PMOS in the VDD well would forward-bias its drain junction when VDD falls. That NWell is an island of its own in the lower half of the cell, tied by its own N+ tap, and VDDR enters the cell on a horizontal Metal2 strip centred on the VSS edge and running the full width. The strips of cells stacked across a shared VSS rail, or abutted side by side, overlap and merge, so their islands are one net before any routing. NMOS stay in the common substrate at VSS, and VSS is never switched.

Limits of the island
--------------------

The island must keep NW.b1 from the VDD wells of every neighbour: the flipped row above, the flipped row below and the kit cells beside it, whose wells overhang the shared side edge. The rule table (aptflopgen/rules.py, ``Rules.derive_island``) computes each limit from the kit's rules and its worst cell, with its source:

+-----------------------+----------+--------------------------------------------------------------------+
| Entry                 | Value    | From                                                               |
+=======================+==========+====================================================================+
| island_bottom_limit   | 0.39 um  | max(NW.b1 less the lowest kit NWell edge (sg13g2_dlhq_1,           |
|                       |          | 1.595 um), the P+ tap strip's upper edge plus NW.f)                |
+-----------------------+----------+--------------------------------------------------------------------+
| island_top_limit      | 1.59 um  | min(row height less the NWell top overhang, the VDD well strip's   |
|                       |          | lower edge) less NW.b1                                             |
+-----------------------+----------+--------------------------------------------------------------------+
| island_side_clearance | 2.1 um   | NW.b1 plus the largest kit NWell side overhang (sg13g2_dlhq_1,     |
|                       |          | sg13g2_slgcp_1)                                                    |
+-----------------------+----------+--------------------------------------------------------------------+
| vdd_well_clearance    | 1.8 um   | NW.b1, how far the cell's own VDD well keeps from the island       |
+-----------------------+----------+--------------------------------------------------------------------+
| vdd_strip_bottom      | 3.39 um  | the N+ tap strip's lower edge less NW.e                            |
+-----------------------+----------+--------------------------------------------------------------------+
| vddr_strip_width      | 0.39 um  | min(Mn_e_w, 2 (the lowest kit Metal2 over the VSS edge             |
|                       |          | (sg13g2_sdfbbp_1, 1.455 um) less Mn.b))                            |
+-----------------------+----------+--------------------------------------------------------------------+
| metal2_band           | 0.405 um | half the strip plus Mn.b                                           |
+-----------------------+----------+--------------------------------------------------------------------+
| vddr_landing_y        | 0.545 um | the rail's upper edge plus M1.e plus half the Via1 Metal1 pad's    |
|                       |          | short side                                                         |
+-----------------------+----------+--------------------------------------------------------------------+

aptflopgen/island.py draws the island's NWell, its N+ tap with Metal1 down to a Via1 landing clear of the VSS rail, the Metal2 tab from the landing into the strip, and the strip. The VDDR strip lies over the VSS rail's Metal1, so a Via1 under the strip would short VDDR to VSS, and the tab reaches the island from above the rail. The cell's VDD well keeps a strip along the top edge over the N+ tap strip, and below it a piece beside the island only where that piece is at least NW.a wide. ``island.check`` fails an island past any limit, and tests/test_island.py holds each limit at its value and one grid step past it, with the terms of each max and min in both orders.

The Metal2 band
---------------

A cell's own Metal2 near its VSS edge would come within Mn.b of a neighbour's VDDR strip across the rail, or short to it. Every cell of the library therefore keeps its Metal2, other than a VDDR strip, out of a band of 0.405 um along its VSS edge (``metal2_band`` above). The router holds the strip as a fixed Metal2 shape, so every other net keeps Mn.b from it, and the build fails a layout whose Metal2 reaches into the band (``lef.band_intrusions``). apt_dfsbp_1 and apt_edfrbp_1 have been built with the band since d68f6e8. The band cost both cells route seeds until the router could lay a Via1's Metal2 pad flat beside it (doc/router.rst, section Routing seeds).

The island trial
----------------

The floorplan was tried before the balloon flop was drawn. The trial cell, tests/cases/island_trial.py, is 14 sites wide with no devices: the rails, the taps, an island from (2.1, 0.39) to (3.34, 1.59) um, at its bottom, top and left limits exactly and 1.28 um inside its right one, its N+ tap, tab and landing, and the VDD well cleared around it (too narrow to draw on the left, 1.38 um wide on the right). ``make island-trial`` draws it into build/trial (``python -m aptflopgen trial``) and runs signoff's drc, abutment and lef checks on it (signoff/island_trial.toml) beside apt_dfsbp_1 and apt_edfrbp_1 as ``make cells`` built them and the kit cells of the ``abuts`` list of signoff/central.toml. signoff's abutment array meets each cell with itself across both rails and in every flip. CI does not run the trial.

+-------------------------------------------+-----------------------------------------------------------------------+
| Run                                       | Result                                                                |
+===========================================+=======================================================================+
| ``make island-trial`` at 8e1eaa7, before  | drc and lef PASS; abutment FAIL on M2.b, 2 markers at apt_dfsbp_1     |
| the band                                  | (12.5, 0.29), whose VSS Metal2 came to 0.385 um over the VSS edge     |
|                                           | where the trial's strip reaches 0.195 um                              |
+-------------------------------------------+-----------------------------------------------------------------------+
| ``make island-trial`` at d68f6e8, both    | drc, abutment and lef PASS (SIGNOFF PARTIAL, since the trial runs     |
| cells rebuilt with the band               | those checks alone)                                                   |
+-------------------------------------------+-----------------------------------------------------------------------+

The second run shows that the kit's DRC treats two islands joined through their strips as one net, since stacked trial cells bring their islands within NW.b1 of each other. Two probes of the first run, with the trial's Via1 left out and with the island one grid step past its limits, were made with scripts that are not committed, so their results are not given here. The island of apt_srdfrtp_1 itself will be judged by central's abutment check once the cell is drawn and listed (signoff/pending, ``island_abutment_trial``).
