import json

import gdstk
import pytest

from aptflopgen import island, lef, rules, trial
from aptflopgen.geometry import rect

from conftest import ROOT

TRIAL = ROOT / "tests" / "cases" / "island_trial.py"


def table_with(tmp_path, **values):
    """The kit's rule table with some values changed, as a Rules object."""
    table = json.loads(rules.kit_file(rules.DRC_TABLE).read_text())
    table["drc_rules"].update(values)
    path = tmp_path / "drc_table.json"
    path.write_text(json.dumps(table))
    return rules.Rules(drc_table=path)


def test_limits_at_todays_rules(kit_rules):
    # the plan's example figures: 0.39 um over the VSS edge (NW.f over the P+ tap strip), 1.59 um
    # (NW.b1 under the flipped row's well), 2.1 um from each side, a 0.39 um strip and a 0.405 um band
    assert kit_rules.island_bottom_limit == 390
    assert kit_rules.island_top_limit == 1590
    assert kit_rules.island_side_clearance == 2100
    assert kit_rules.vdd_well_clearance == 1800
    assert kit_rules.vddr_strip_width == 390
    assert kit_rules.metal2_band == 405
    assert "sg13g2_dlhq_1" in kit_rules.entries["nwell_lowest"].source
    assert "sg13g2_sdfbbp_1" in kit_rules.entries["kit_metal2_above_vss"].source
    for name in ("island_bottom_limit", "island_top_limit", "vddr_strip_width", "metal2_band"):
        assert kit_rules.entries[name].source.startswith("derived: ")


@pytest.mark.parametrize("nw_f, expected", [(0.01, 1800 - 1595), (0.3, 150 + 300)])
def test_bottom_limit_takes_the_greater_term_in_either_order(tmp_path, nw_f, expected):
    assert table_with(tmp_path, NW_f=nw_f).island_bottom_limit == expected


@pytest.mark.parametrize("nw_e, expected", [(0.1, 3780 - 390 - 1800), (0.3, 3630 - 300 - 1800)])
def test_top_limit_takes_the_lesser_term_in_either_order(tmp_path, nw_e, expected):
    assert table_with(tmp_path, NW_e=nw_e).island_top_limit == expected


@pytest.mark.parametrize("values, expected", [({"Mn_e_w": 0.6}, 600), ({"Mn_b": 1.3}, 2 * (1455 - 1300))])
def test_strip_width_takes_the_lesser_term_in_either_order(tmp_path, values, expected):
    found = table_with(tmp_path, **values)
    assert found.vddr_strip_width == expected
    assert found.metal2_band == expected // 2 + found.m2_space


def trial_box(kit_rules):
    return trial.load(TRIAL)(kit_rules)


@pytest.mark.parametrize("side", sorted(island.LIMITS))
def test_each_island_limit_holds_at_it_and_fails_one_grid_step_past(kit_rules, side):
    _, width, box, _ = trial_box(kit_rules)
    # the trial's island stands at its bottom, top and left limits; move each side onto its limit
    x0, y0, x1, y1 = box
    at = {
        "bottom": (x0, kit_rules.island_bottom_limit, x1, y1),
        "top": (x0, y0, x1, kit_rules.island_top_limit),
        "left": (kit_rules.island_side_clearance, y0, x1, y1),
        "right": (x0, y0, width - kit_rules.island_side_clearance, y1),
        "width": (x0, y0, x0 + kit_rules.nwell_width, y1),
        "height": (x0, y0, x1, y0 + kit_rules.nwell_width),
    }[side]
    assert island.check(kit_rules, at, width)[side] == 0
    step = kit_rules.grid
    past = {
        "bottom": (at[0], at[1] - step, at[2], at[3]),
        "top": (at[0], at[1], at[2], at[3] + step),
        "left": (at[0] - step, at[1], at[2], at[3]),
        "right": (at[0], at[1], at[2] + step, at[3]),
        "width": (at[0], at[1], at[2] - step, at[3]),
        "height": (at[0], at[1], at[2], at[3] - step),
    }[side]
    with pytest.raises(island.IslandError, match=f"{step} nm past its {side} limit"):
        island.check(kit_rules, past, width)


def test_the_trial_stands_at_three_limits(kit_rules):
    _, width, box, _ = trial_box(kit_rules)
    found = island.check(kit_rules, box, width)
    assert found["bottom"] == found["top"] == found["left"] == 0
    assert found["right"] > 0


def test_vdd_well_beside_the_island_is_kept_or_dropped_at_nw_a(kit_rules):
    height = kit_rules.row_height
    clear = kit_rules.vdd_well_clearance
    overhang = kit_rules.nwell_overhang_side
    # a left piece exactly NW.a wide is drawn, one grid step narrower is not
    for gap, drawn in ((kit_rules.nwell_width, True), (kit_rules.nwell_width - kit_rules.grid, False)):
        x0 = gap - overhang + clear
        box = (x0, 400, x0 + 1000, 1500)
        width = 20 * kit_rules.site_width
        wells = island.wells(kit_rules, width, box)
        left = [well for well in wells["nwell"] if well[0] == -overhang and well[1] == kit_rules.nwell_bottom]
        assert bool(left) == drawn
        if drawn:
            assert left[0][2] == box[0] - clear
    # the strip along the top holds the N+ tap strip with NW.e, and keeps NW.b1 from the island
    _, width, box, _ = trial_box(kit_rules)
    wells = island.wells(kit_rules, width, box)
    strip = [well for well in wells["nwell"] if well[1] == kit_rules.vdd_strip_bottom][0]
    assert strip[1] + kit_rules.nwell_enclose_ntap == kit_rules.ntap_bottom
    assert strip[1] - box[3] >= kit_rules.nwell_space_other_net
    assert strip[3] == height + kit_rules.nwell_overhang_top
    for piece in wells["psd"]:
        assert piece[0] >= box[2] + clear or piece[2] <= box[0] - clear


def test_tab_lands_clear_of_the_rail_and_joins_the_strip(kit_rules):
    _, width, box, x = trial_box(kit_rules)
    wire = island.tap(kit_rules, box, x)
    strip = island.strip(kit_rules, width)
    landing = wire["metal1"][0]
    assert landing[1] - kit_rules.rail_top == kit_rules.m1_space_wide
    (tab,) = wire["metal2"]
    assert tab[1] == strip[1] and tab[3] > wire["via1"][0][3]
    assert strip[3] - strip[1] == kit_rules.vddr_strip_width
    activ = wire["activ"][0]
    assert activ[1] - box[1] == kit_rules.nwell_enclose_ntap
    assert (activ[2] - activ[0]) * (activ[3] - activ[1]) >= kit_rules.activ_area


def test_trial_writes_gds_cdl_and_a_metal2_power_pin(tmp_path, kit_rules):
    name, width, box, x = trial_box(kit_rules)
    trial.write(kit_rules, name, width, box, x, tmp_path)
    text = (tmp_path / "lef" / f"{name}.lef").read_text()
    pin = text.split("PIN VDDR")[1].split("END VDDR")[0]
    assert "USE POWER" in pin and "LAYER Metal2" in pin
    assert f"RECT 0 -0.195 {width / 1000:g} 0.195" in pin
    assert "OBS" not in text
    assert (tmp_path / "cdl" / f"{name}.cdl").read_text().splitlines()[1] == f".SUBCKT {name} VDD VDDR VSS"
    library = gdstk.read_gds(str(tmp_path / "gds" / f"{name}.gds"))
    assert [cell.name for cell in library.cells] == [name]


def test_trial_command_refuses_missing_and_garbled_descriptions(tmp_path, capsys):
    assert trial.main([str(tmp_path / "missing.py"), "--out", str(tmp_path)]) == 1
    assert "no trial description" in capsys.readouterr().err
    garbled = tmp_path / "garbled.py"
    garbled.write_text("def trial(rules):\n    return (\n")
    assert trial.main([str(garbled), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "fails to run: SyntaxError" in error and len(error.splitlines()) == 1
    empty = tmp_path / "empty.py"
    empty.write_text("cell = None\n")
    assert trial.main([str(empty), "--out", str(tmp_path)]) == 1
    assert "defines no trial(rules)" in capsys.readouterr().err


def test_trial_past_a_limit_writes_nothing(tmp_path, kit_rules, capsys):
    past = tmp_path / "past.py"
    past.write_text("def trial(rules):\n"
                    "    return 'apt_island_past', 6720, (2095, rules.island_bottom_limit, 3340, 1590), 2700\n")
    assert trial.main([str(past), "--out", str(tmp_path / "out")]) == 1
    assert "5 nm past its left limit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_label_on_metal2_names_a_metal2_piece(tmp_path, kit_rules):
    name, width, box, x = trial_box(kit_rules)
    trial.write(kit_rules, name, width, box, x, tmp_path)
    gds = tmp_path / "gds" / f"{name}.gds"
    library = gdstk.read_gds(str(gds))
    top = library.cells[0]
    layer, texttype = kit_rules.layers["metal2_text"]
    for label in top.labels:
        if (label.layer, label.texttype) == (layer, texttype):
            label.origin = (x / 1000, 3.0)
    library.write_gds(str(gds))
    with pytest.raises(lef.LefError, match="label VDDR at .* is on no Metal2"):
        lef.read_cell(gds, trial.TrialCell(name), kit_rules)


def test_band_check_at_and_one_grid_step_inside(kit_rules):
    band = kit_rules.metal2_band
    clear = lef.DrawnCell("c", 4800, 3780, {"Q": lef.Shapes(metal2=[rect(1000, band, 1200, band + 500)])},
                          lef.Shapes(), {}, {})
    assert lef.band_intrusions(clear, kit_rules) == []
    inside = lef.DrawnCell("c", 4800, 3780, {"Q": lef.Shapes()},
                           lef.Shapes(metal2=[rect(1000, band - kit_rules.grid, 1200, band + 500)]), {}, {})
    assert lef.band_intrusions(inside, kit_rules) == [("internal", rect(1000, band - 5, 1200, band + 500))]
    strip = lef.DrawnCell("c", 4800, 3780, {island.BACKUP: lef.Shapes(metal2=[island.strip(kit_rules, 4800)])},
                          lef.Shapes(), {}, {})
    assert lef.band_intrusions(strip, kit_rules) == []
