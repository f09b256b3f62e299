import json
import tomllib

import pytest

from aptflopgen import devices, rules
from aptflopgen.geometry import Plane, centred

from conftest import ROOT

PLACED_AFTER_ROUTING = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8"]


def kit_paths():
    return {"drc_table": rules.kit_file(rules.DRC_TABLE), "drc_deck": rules.kit_file(rules.DRC_DECK),
            "layer_properties": rules.kit_file(rules.LAYER_PROPERTIES),
            "cell_lef": rules.kit_file(rules.CELL_LEF), "cell_gds": rules.kit_file(rules.CELL_GDS)}


def test_spacing_at_and_one_nanometre_inside_m1_b(kit_rules):
    assert kit_rules.m1_space == 180
    assert "M1_b" in kit_rules.entries["m1_space"].source
    plane = Plane("m1")
    first = devices.via1_features(kit_rules, 0, 0, 1, 0)[1]
    plane.add(first.box, first.owner, first.owner)
    width = first.box[2] - first.box[0]
    for gap, expected in ((kit_rules.m1_space, set()), (kit_rules.m1_space - 1, {1})):
        x = width + gap
        second = devices.via1_features(kit_rules, x, 0, 2, 0)[1]
        (layer, space), _ = devices.metal_checks(kit_rules, "m1")
        assert layer == "m1"
        assert set(plane.clashes(second.box, space, second.owner)) == expected


def test_enclosure_at_and_one_nanometre_inside_cnt_c(kit_rules):
    assert kit_rules.activ_enclose_cont == 70
    assert "Cnt_c" in kit_rules.entries["activ_enclose_cont"].source
    diffusion = [centred(1000, 1000, 2000, 2000)]
    edge = kit_rules.cont_size // 2 + kit_rules.activ_enclose_cont
    assert devices.contact_in_diffusion(kit_rules, edge, 1000, diffusion)
    assert not devices.contact_in_diffusion(kit_rules, edge - 1, 1000, diffusion)
    assert devices.contact_in_diffusion(kit_rules, 1000, 2000 - edge, diffusion)
    assert not devices.contact_in_diffusion(kit_rules, 1000, 2000 - edge + 1, diffusion)


@pytest.mark.parametrize("source", ["drc_table", "drc_deck", "layer_properties", "cell_lef", "cell_gds"])
def test_missing_rule_file_is_named(tmp_path, source):
    missing = tmp_path / f"missing_{source}"
    with pytest.raises(rules.RuleError, match=str(missing)):
        rules.Rules(**{source: missing})


GARBLED = {
    "drc_table": '{"drc_rules": {"grid": 0.005, "NW_b1"',
    "drc_deck": 'output("M2.c1", "M2.c1 : Min. Metal2 endcap of Via1")\n',
    "layer_properties": "<layer-properties><properties><name>Metal1.drawing</name>",
    "cell_lef": "SITE CoreSite\n  CLASS CORE ;\nEND CoreSite\n",
    "cell_gds": "not a GDS stream",
}


@pytest.mark.parametrize("source", sorted(GARBLED))
def test_garbled_rule_file_is_named(tmp_path, source):
    garbled = tmp_path / f"garbled_{source}"
    garbled.write_text(GARBLED[source])
    with pytest.raises(rules.RuleError, match=str(garbled)):
        rules.Rules(**{source: garbled})


def test_rule_that_is_no_number_is_named(tmp_path):
    table = json.loads(kit_paths()["drc_table"].read_text())
    table["drc_rules"]["M1_b"] = "0.18um"
    path = tmp_path / "drc_table.json"
    path.write_text(json.dumps(table))
    with pytest.raises(rules.RuleError, match=f"{path}: M1_b"):
        rules.read_drc_table(path)


def test_rule_value_is_read_not_assumed(tmp_path):
    table = json.loads(kit_paths()["drc_table"].read_text())
    table["drc_rules"]["M1_b"] = 0.185
    path = tmp_path / "drc_table.json"
    path.write_text(json.dumps(table))
    assert rules.read_drc_table(path)["m1_space"].value == 185


def test_wrong_kit_fails():
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.Rules(kit="nokit")
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.kit_file(rules.DRC_TABLE, "nokit")


def test_widest_kit_well_is_0_30_um(kit_rules):
    assert kit_rules.nwell_overhang_side_worst == 300
    assert kit_rules.widest_wells == {"left": (300, ("sg13g2_slgcp_1",)),
                                      "right": (300, ("sg13g2_dlhq_1", "sg13g2_slgcp_1"))}
    assert "sg13g2_dlhq_1, sg13g2_slgcp_1" in kit_rules.entries["nwell_overhang_side_worst"].source
    assert kit_rules.island_side_clearance == kit_rules.nwell_space_other_net + 300


@pytest.mark.parametrize("order", [1, -1])
def test_widest_well_each_side_in_either_order(order):
    overhangs = [("left_wide", 300, 240), ("right_wide", 240, 290), ("plain", 240, 240)][::order]
    assert rules.widest_wells(overhangs) == {"left": (300, ("left_wide",)), "right": (290, ("right_wide",))}


def test_widest_well_one_nanometre_apart_and_tied():
    assert rules.widest_wells([("a", 300, 0), ("b", 299, 0)])["left"] == (300, ("a",))
    assert rules.widest_wells([("b", 300, 0), ("a", 300, 0)])["left"] == (300, ("a", "b"))


def test_widest_well_needs_a_well():
    with pytest.raises(rules.RuleError, match="NWell"):
        rules.widest_wells([])


@pytest.mark.parametrize("configuration_file", ["signoff/central.toml", "signoff/island_trial.toml"])
def test_abuts_list_holds_widest_wells_and_late_fillers(kit_rules, configuration_file):
    configuration = tomllib.loads((ROOT / configuration_file).read_text())
    abuts = configuration["library"]["abuts"]
    for side, (_, names) in kit_rules.widest_wells.items():
        assert set(names) <= set(abuts), side
    assert set(PLACED_AFTER_ROUTING) <= set(abuts)
    assert len(abuts) == len(set(abuts))
