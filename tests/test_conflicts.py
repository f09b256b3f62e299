import pytest

from aptflopgen import layout, route
from aptflopgen.conflicts import CUT, HARD, SHARED, ConflictTable, clash_kind, item_key
from aptflopgen.devices import Feature, STATIC, contact_features, metal_checks, poly_contact_features, via1_features
from aptflopgen.route import SELF

from conftest import ROOT, load


def metal(kit_rules, layer, box, net=1):
    return item_key(Feature(layer, box, net, metal_checks(kit_rules, layer)))


@pytest.mark.parametrize("layer", ["m1", "m2"])
def test_metal_at_the_space_is_clear_and_one_nanometre_nearer_clashes(kit_rules, layer):
    space = kit_rules.m1_space if layer == "m1" else kit_rules.m2_space
    first = metal(kit_rules, layer, (0, 0, 200, 200))
    for gap, kind in ((space, 0), (space - 1, SHARED)):
        second = metal(kit_rules, layer, (200 + gap, 0, 400 + gap, 200))
        assert clash_kind(first, second) == kind
        assert clash_kind(second, first) == kind


def test_a_check_held_by_one_side_counts_in_both_orders(kit_rules):
    """A diffusion contact's cut keeps Cnt.f from poly; a poly shape does not check cuts."""
    cut = item_key(contact_features(kit_rules, 0, 0, 1, 0)[0])
    near = kit_rules.cont_size // 2 + kit_rules.cont_space_poly - 1
    poly = item_key(Feature("poly", (near, -100, near + 130, 100), 7, (("poly", kit_rules.poly_space),)))
    assert clash_kind(cut, poly) == HARD
    assert clash_kind(poly, cut) == HARD


def test_poly_of_one_gate_may_touch_and_of_two_gates_never(kit_rules):
    checks = (("poly", kit_rules.poly_space),)
    first = item_key(Feature("poly", (0, 0, 130, 400), 7, checks))
    assert clash_kind(first, item_key(Feature("poly", (100, 0, 400, 160), 7, checks))) == 0
    assert clash_kind(first, item_key(Feature("poly", (100, 0, 400, 160), 8, checks))) == HARD


def test_vias_too_near_are_cuts_whatever_their_nets(kit_rules):
    pitch = kit_rules.via1_size + kit_rules.via1_space
    for offset, kind in ((pitch, 0), (pitch - 1, CUT)):
        first = item_key(via1_features(kit_rules, 0, 0, 1, 0)[0])
        second = item_key(via1_features(kit_rules, offset, 0, 1, 0)[0])
        assert clash_kind(first, second) == kind


def test_counts_follow_drawing_and_clearing(kit_rules):
    table = ConflictTable()
    target = table.add_target([Feature("m1", (0, 0, 160, 160), 0, metal_checks(kit_rules, "m1"))])
    near = [Feature("m1", (170, 0, 330, 160), 0, metal_checks(kit_rules, "m1"))]
    far = [Feature("m1", (1000, 0, 1160, 160), 0, metal_checks(kit_rules, "m1"))]
    table.draw(4, near)
    table.draw(5, far)
    assert table.blockers(target, 3) == (1, False)
    assert table.blockers(target, 4) == (0, False)
    table.draw(4, near)
    table.clear(4)
    assert table.occupied[target] == {}
    assert table.blockers(target, 3) == (0, False)


def test_own_cut_shuts_and_other_nets_hard_clash_shuts(kit_rules):
    table = ConflictTable()
    target = table.add_target(via1_features(kit_rules, 0, 0, 0, 0))
    table.draw(2, via1_features(kit_rules, kit_rules.via1_size + kit_rules.via1_space - 1, 0, 2, 0)[:1])
    assert table.blockers(target, 2) == (0, True)
    assert table.blockers(target, 3) == (1, False)

    poly = table.add_target(poly_contact_features(kit_rules, 0, 130, (0, 2000), 0, 1000, 0, 7, 0))
    line = Feature("poly", (kit_rules.poly_pad, 0, kit_rules.poly_pad + 130, 2000), 8, (("poly", kit_rules.poly_space),))
    table.draw(6, [line])
    assert table.blockers(poly, 5) == (1, True)


def test_router_table_equals_the_planes_after_some_rounds(kit_rules, monkeypatch):
    """Every edge and contact choice, for every net, sees in the table exactly what a
    query of the planes finds."""
    seen = []
    passing = route.Router.route_pass

    def three_rounds(router, order, rounds, seed=0):
        passing(router, order, 3, seed)
        seen.append(router)
        raise route.RouteError("all", "stopped for the test")

    monkeypatch.setattr(route.Router, "route_pass", three_rounds)
    with pytest.raises(route.RouteError, match="stopped for the test"):
        layout.build(load(ROOT / "tests/cases/latch_master.py"), kit_rules)
    router = seen[0]
    table = router.table
    compared = 0
    flat = 0
    for net in router.net_names:
        net_id = router.net_id[net]
        for edge, key in enumerate(router.edge_keys):
            found = router.blocked_wires(router.edge_features(key, net_id), net_id)
            assert table.blockers(edge, net_id) == (len(found - {SELF, STATIC}), SELF in found), (net, key)
            compared += bool(found)
            flat += bool(found) and key[-1] == "flat"
        for (owner, index), choices in router.choices.items():
            if owner != net:
                continue
            for number, choice in enumerate(choices):
                features = router.terminals[net][index].candidates[number].features
                found = router.blocked_wires(features, net_id)
                shut = SELF in found or router.cut_or_poly_clash(features, net_id)
                assert table.blockers(choice.target, net_id) == (len(found - {SELF, STATIC}), shut)
    assert compared > 100
    assert flat > 10
