"""Primitives: MOS stacks, contacts, vias and taps, as rectangles on named layers."""

from dataclasses import dataclass

from .geometry import centred, covered, rect

STATIC = -1
ACTIV_OWNER = -5


@dataclass(frozen=True)
class Feature:
    """One rectangle to draw, with the spacings it must keep."""
    plane: str
    box: tuple
    owner: int
    checks: tuple  # (plane, space) pairs


def metal_checks(rules, layer):
    """The spacings a Metal1 or Metal2 shape keeps from other nets."""
    if layer == "m1":
        return (("m1", rules.m1_space), ("rail", rules.m1_space_wide))
    return (("m2", rules.m2_space),)


def contact_features(rules, x, y, net, cut_owner, on_poly=False):
    cut = centred(x, y, rules.cont_size, rules.cont_size)
    pad = centred(x, y, rules.cont_size + 2 * rules.m1_enclose_cont, rules.m1_pad_long)
    if on_poly:
        cut_checks = (("cont", rules.cont_space), ("activ", rules.polycont_space_activ))
    else:
        cut_checks = (("cont", rules.cont_space), ("poly", rules.cont_space_poly))
    return [
        Feature("cont", cut, cut_owner, cut_checks),
        Feature("m1", pad, net, metal_checks(rules, "m1")),
    ]


def contact_in_diffusion(rules, x, y, diffusion):
    """True when the diffusion boxes enclose a contact at (x, y) by Cnt.c."""
    reach = rules.diffusion_end
    return covered(rect(x - reach, y - reach, x + reach, y + reach), diffusion)


def via1_features(rules, x, y, net, cut_owner, flat=False):
    """A Via1 with its Metal1 pad upright and its Metal2 pad upright, or flat where flat is true."""
    cut = centred(x, y, rules.via1_size, rules.via1_size)
    lower = centred(x, y, rules.via1_m1_short, rules.via1_m1_long)
    if flat:
        upper = centred(x, y, rules.via1_m2_long, rules.via1_m2_short)
    else:
        upper = centred(x, y, rules.via1_m2_short, rules.via1_m2_long)
    return [
        Feature("via1", cut, cut_owner, (("via1", rules.via1_space),)),
        Feature("m1", lower, net, metal_checks(rules, "m1")),
        Feature("m2", upper, net, metal_checks(rules, "m2")),
    ]


def wire_feature(rules, layer, x0, y0, x1, y1, net):
    half = (rules.m1_width if layer == "m1" else rules.m2_width) // 2
    # ends in either order, so a leftward or downward step is not shrunk to a sliver
    left, right = sorted((x0, x1))
    low, high = sorted((y0, y1))
    return Feature(layer, (left - half, low - half, right + half, high + half), net, metal_checks(rules, layer))


def poly_contact_features(rules, gate_x, gate_length, line, x, y, net, poly_owner, cut_owner):
    """Poly pad at (x, y) joined to the gate line that spans line = (bottom, top) at gate_x."""
    half_pad = rules.poly_pad // 2
    half_gate = gate_length // 2
    pad = centred(x, y, rules.poly_pad, rules.poly_pad)
    shapes = [pad]
    if x != gate_x:
        # the strap covers the whole width of the line, so a pad beside a line end leaves no neck
        far = gate_x - half_gate if x > gate_x else gate_x + half_gate
        shapes.append(rect(far, y - half_pad, x, y + half_pad))
    bottom, top = line
    if y + half_pad < bottom:
        shapes.append(rect(gate_x - half_gate, y, gate_x + half_gate, bottom))
    elif y - half_pad > top:
        shapes.append(rect(gate_x - half_gate, top, gate_x + half_gate, y))
    # a line end just past the pad would leave a stub under Gat.a, so the pad reaches it
    for end in (bottom, top):
        if 0 < y - half_pad - end < rules.poly_width or 0 < end - y - half_pad < rules.poly_width:
            low, high = sorted((end, y))
            shapes.append(rect(x - half_pad, low, x + half_pad, high))
    poly_checks = (("poly", rules.poly_space), ("activ", rules.poly_space_activ))
    features = [Feature("poly", box, poly_owner, poly_checks) for box in shapes]
    return features + contact_features(rules, x, y, net, cut_owner, on_poly=True)


def diffusion_boxes(rules, row_devices, x_of, bottom_of, top_of):
    """Activ rectangles of one row: a core between the two diffusion slots of each
    device, and a column at every used slot that reaches past its contacts."""
    boxes = []
    used = {}
    for slot, placed in row_devices.items():
        bottom, top = bottom_of(placed.device), top_of(placed.device)
        boxes.append(rect(x_of(slot - 1), bottom, x_of(slot + 1), top))
        for side in (slot - 1, slot + 1):
            used.setdefault(side, {})[slot - side] = (bottom, top)
    for slot, owners in used.items():
        x = x_of(slot)
        for side, (bottom, top) in owners.items():
            # Where the other neighbour is narrower, the column stops just past
            # Act.c on that side, so its gate can be contacted next to us.
            other = owners.get(-side)
            reach = {side: rules.diffusion_end, -side: rules.diffusion_end}
            if other is not None and (other[0] > bottom or other[1] < top):
                boxes.append(rect(x - rules.diffusion_end, max(bottom, other[0]),
                                  x + rules.diffusion_end, min(top, other[1])))
                past = rules.activ_past_gate - (rules.column_pitch - rules.gate_length // 2)
                reach[-side] = min(rules.diffusion_end, max(0, past))
            boxes.append(rect(x - reach[-1], bottom, x + reach[1], top))
    return boxes


def joined_gaps(rules, row_devices, x_of, bottom_of, top_of, net_at):
    """Activ across an empty gate slot whose two diffusion slots carry one net."""
    boxes = []
    slots = sorted(row_devices)
    for first, second in zip(slots, slots[1:]):
        if second - first != 4:
            continue
        middle = first + 2
        left = row_devices[first]
        right = row_devices[second]
        if left.right != right.left:
            continue
        bottom = max(bottom_of(left.device), bottom_of(right.device))
        top = min(top_of(left.device), top_of(right.device))
        boxes.append(rect(x_of(middle - 1), bottom, x_of(middle + 1), top))
    return boxes


def tap_shapes(rules, width):
    """Substrate and well taps under the rails, contacted on every site."""
    height = rules.row_height
    shapes = {
        "activ": [rect(0, rules.ptap_bottom, width, rules.ptap_top),
                  rect(0, rules.ntap_bottom, width, rules.ntap_top)],
        "psd": [rect(-rules.psd_overhang_side, rules.psd_tap_bottom, width + rules.psd_overhang_side,
                     rules.psd_tap_top)],
        "cont": [],
    }
    size = rules.cont_size
    for site in range(width // rules.site_width):
        x0 = site * rules.site_width + rules.tap_cont_offset
        shapes["cont"].append(rect(x0, rules.tap_cont_bottom, x0 + size, rules.tap_cont_bottom + size))
        y0 = height - rules.tap_cont_bottom - size
        shapes["cont"].append(rect(x0, y0, x0 + size, y0 + size))
    return shapes


def rail_boxes(rules, width):
    height = rules.row_height
    return {
        "VSS": rect(0, rules.rail_bottom, width, rules.rail_top),
        "VDD": rect(0, height + rules.rail_bottom, width, height + rules.rail_top),
    }


def well_shapes(rules, width):
    height = rules.row_height
    return {
        "nwell": [rect(-rules.nwell_overhang_side, rules.nwell_bottom, width + rules.nwell_overhang_side,
                       height + rules.nwell_overhang_top)],
        "psd": [rect(-rules.psd_overhang_side, rules.psd_bottom, width + rules.psd_overhang_side, rules.psd_top)],
    }
