import gdstk

from aptflopgen import devices, layout

from conftest import ROOT, load


def test_wire_ends_in_either_order(kit_rules):
    forward = devices.wire_feature(kit_rules, "m1", 100, 500, 355, 500, 0)
    backward = devices.wire_feature(kit_rules, "m1", 355, 500, 100, 500, 0)
    down = devices.wire_feature(kit_rules, "m1", 100, 670, 100, 500, 0)
    assert forward.box == backward.box == (20, 420, 435, 580)
    assert down.box == (20, 420, 180, 750)


def test_frame_origin_keeps_psd_enclosure(kit_rules):
    frame = layout.Frame(kit_rules, 3)
    least = kit_rules.psd_enclose_pactiv - kit_rules.psd_overhang_side + kit_rules.diffusion_end
    assert least == 260
    assert frame.origin >= least


def test_pad_reaches_line_end_just_past_it(kit_rules):
    half = kit_rules.poly_pad // 2
    line = (1000, 2000)
    for gap in (1, kit_rules.poly_width - 5):
        y = line[1] - gap - half
        boxes = [feature.box for feature in devices.poly_contact_features(
            kit_rules, 0, kit_rules.gate_length, line, 0, y, 0, 1, 0) if feature.plane == "poly"]
        assert max(box[3] for box in boxes if box[0] == -half) == line[1]
    far = line[1] - kit_rules.poly_width - half
    boxes = [feature.box for feature in devices.poly_contact_features(
        kit_rules, 0, kit_rules.gate_length, line, 0, far, 0, 1, 0) if feature.plane == "poly"]
    assert all(box[3] <= far + half for box in boxes)


def test_offset_pad_strap_covers_the_line_on_either_side(kit_rules):
    """A pad one column off a line that ends inside the pad's height: the strap must span
    the whole line, or the two meet in a neck under Gat.a."""
    half_pad, half_gate = kit_rules.poly_pad // 2, kit_rules.gate_length // 2
    line = (370, 1150)
    y = line[1] + 60
    for x in (-kit_rules.column_pitch, kit_rules.column_pitch):
        boxes = [feature.box for feature in devices.poly_contact_features(
            kit_rules, 0, kit_rules.gate_length, line, x, y, 0, 1, 0) if feature.plane == "poly"]
        pad = (x - half_pad, y - half_pad, x + half_pad, y + half_pad)
        straps = [box for box in boxes if box != pad and box[1] == pad[1] and box[3] == pad[3]]
        assert len(straps) == 1
        assert straps[0][0] <= min(x, -half_gate)
        assert straps[0][2] >= max(x, half_gate)


def test_rails_are_drawn_on_metal1(kit_rules, tmp_path):
    cell = load(ROOT / "tests/cases/latch_slave.py")
    drawn = layout.build(cell, kit_rules)
    path = tmp_path / "latch_slave.gds"
    layout.write_gds(drawn, kit_rules, path)
    top = gdstk.read_gds(str(path)).top_level()[0]
    layer, datatype = kit_rules.layers["metal1"]
    metal1 = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    for box in devices.rail_boxes(kit_rules, drawn.width).values():
        rail = gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000))
        assert not gdstk.boolean(rail, metal1, "not", precision=1e-3)


def test_no_metal1_piece_under_least_area(kit_rules):
    cell = load(ROOT / "tests/cases/latch_slave.py")
    drawn = layout.build(cell, kit_rules)
    for polygon in drawn.shapes["metal1"]:
        assert polygon.area() * 1e6 >= kit_rules.m1_area
