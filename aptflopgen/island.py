"""The VDDR island of a retention cell: its limits, the VDD well cleared around it, its N+ tap and
the VDDR strip on the VSS edge with the Metal2 tab that joins the two."""

from .geometry import rect

BACKUP = "VDDR"


class IslandError(Exception):
    pass


# The rule-table entry that each margin is measured against
LIMITS = {
    "bottom": "island_bottom_limit",
    "top": "island_top_limit",
    "left": "island_side_clearance",
    "right": "island_side_clearance",
    "width": "nwell_width",
    "height": "nwell_width",
}


def margins(rules, box, width):
    """How far the island box (x0, y0, x1, y1) lies inside each limit of a cell width wide, in nm;
    a negative margin is past the limit."""
    x0, y0, x1, y1 = box
    return {
        "bottom": y0 - rules.island_bottom_limit,
        "top": rules.island_top_limit - y1,
        "left": x0 - rules.island_side_clearance,
        "right": width - x1 - rules.island_side_clearance,
        "width": x1 - x0 - rules.nwell_width,
        "height": y1 - y0 - rules.nwell_width,
    }


def check(rules, box, width):
    """The margins of an island that keeps every limit; IslandError names the first one it breaks."""
    found = margins(rules, box, width)
    for side, margin in found.items():
        if margin < 0:
            entry = rules.entries[LIMITS[side]]
            raise IslandError(f"the island {box} nm in a cell {width} nm wide is {-margin} nm past its {side} "
                              f"limit of {entry.value} nm ({entry.source})")
    return found


def wells(rules, width, box):
    """NWell and pSD of a cell with an island: the island, the VDD well's strip along the top edge
    over the N+ tap strip, and the VDD well below that strip only beyond vdd_well_clearance from
    the island on each side. A piece left narrower than NW.a (NWell) or pSD.a is not drawn."""
    x0, y0, x1, y1 = box
    height = rules.row_height
    top = height + rules.nwell_overhang_top
    nwell = [rect(*box), rect(-rules.nwell_overhang_side, rules.vdd_strip_bottom,
                              width + rules.nwell_overhang_side, top)]
    psd = []
    clear = rules.vdd_well_clearance
    for left, right, psd_left, psd_right in (
            (-rules.nwell_overhang_side, x0 - clear, -rules.psd_overhang_side, x0 - clear),
            (x1 + clear, width + rules.nwell_overhang_side, x1 + clear, width + rules.psd_overhang_side)):
        if right - left >= rules.nwell_width:
            nwell.append(rect(left, rules.nwell_bottom, right, top))
            if psd_right - psd_left >= rules.psd_width:
                psd.append(rect(psd_left, rules.psd_bottom, psd_right, rules.psd_top))
    return {"nwell": nwell, "psd": psd}


def strip(rules, width):
    """The VDDR strip: Metal2 centred on the VSS edge over the full width."""
    half = rules.vddr_strip_width // 2
    return rect(0, -half, width, half)


def tap(rules, box, x):
    """The island's N+ tap at x, wired to the strip: {layer: boxes}. The tap sits NW.e over the island's
    lower edge and is contacted at its foot; its Metal1 runs down to a Via1 landing clear of the VSS
    rail, and a Metal2 tab runs from the landing down into the strip."""
    _, y0, _, _ = box
    side = rules.cont_size + 2 * rules.activ_enclose_cont
    tall = max(side, rules.snap_up(-(-rules.activ_area // side)))
    bottom = y0 + rules.nwell_enclose_ntap
    activ = rect(x - side // 2, bottom, x + side - side // 2, bottom + tall)
    contact_y = bottom + rules.activ_enclose_cont + rules.cont_size // 2
    cut = rect(x - rules.cont_size // 2, contact_y - rules.cont_size // 2,
               x + rules.cont_size // 2, contact_y + rules.cont_size // 2)
    y = rules.vddr_landing_y
    via = rect(x - rules.via1_size // 2, y - rules.via1_size // 2, x + rules.via1_size // 2, y + rules.via1_size // 2)
    # the landing's Metal1 pad lies along the rail, and the contact's pad runs up from it
    landing = rect(x - rules.via1_m1_long // 2, y - rules.via1_m1_short // 2,
                   x + rules.via1_m1_long // 2, y + rules.via1_m1_short // 2)
    pad = rect(x - rules.cont_size // 2 - rules.m1_enclose_cont, landing[1],
               x + rules.cont_size // 2 + rules.m1_enclose_cont, contact_y + rules.cont_size // 2 + rules.m1_endcap_cont)
    half = rules.vddr_strip_width // 2
    tab = rect(x - rules.via1_m2_short // 2, -half, x + rules.via1_m2_short // 2,
               y + rules.via1_size // 2 + rules.m2_endcap_via1)
    return {"activ": [activ], "cont": [cut], "metal1": [landing, pad], "via1": [via], "metal2": [tab]}
