"""The island abutment trial cell (design review rows 4, 15, 18 and 26).

Rails, taps, a VDDR island with its N+ tap, the VDDR strip with its Metal2 tab and Via1 landing, and
the VDD well cleared around the island; no devices. The island stands at its bottom, top and left
limits exactly. On the left the VDD well below its top strip is too narrow to draw, so a kit neighbour's
overhang meets the island across NW.b1 alone; on the right a piece of VDD well is kept beyond NW.b1.
"""


def trial(rules):
    left = rules.island_side_clearance
    right = left + 2 * rules.nwell_width
    needed = right + rules.vdd_well_clearance + 2 * rules.nwell_width
    width = -(-needed // rules.site_width) * rules.site_width
    box = (left, rules.island_bottom_limit, right, rules.island_top_limit)
    return "apt_island_trial", width, box, (left + right) // 2
