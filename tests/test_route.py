import hashlib
import os
import subprocess
import sys

import pytest

from aptflopgen import island, layout
from aptflopgen.devices import STATIC, contact_features, poly_contact_features
from aptflopgen.place import PlaceError
from aptflopgen.route import Candidate, Grid, RouteError, Router, Terminal

from conftest import ROOT, load

CASES = ROOT / "tests/cases"


def test_split_gate_without_pad_pair_names_slot(kit_rules):
    cell = load(CASES / "split_no_pair.py")
    with pytest.raises(PlaceError, match=r"split gate at slot \d+ \(B and C\)"):
        layout.build(cell, kit_rules, pad_rounds=1, rounds=1)


def test_split_gate_with_pad_pair_routes(kit_rules):
    cell = load(CASES / "split_with_pair.py")
    drawn = layout.build(cell, kit_rules)
    assert drawn.report["sites"] == 5


def walled_router(kit_rules, wall):
    """Two contacts of net a, with a wall of fixed Metal1 across the cell between them
    when wall is true, and a gap in the wall otherwise."""
    pitch = kit_rules.column_pitch
    xs = [300 + column * pitch for column in range(9)]
    ys = [0] + [530 + row * kit_rules.track_pitch for row in range(17)] + [kit_rules.row_height]
    grid = Grid(xs, ys, {0: "VSS", len(ys) - 1: "VDD"})
    router = Router(kit_rules, grid, ["a", "b", "VDD", "VSS"], {}, xs[-1] + 300)
    terminals = {"a": []}
    for column in (1, 7):
        x, y = xs[column], ys[9]
        features = [feature for feature in contact_features(kit_rules, x, y, router.net_id["a"], 0)
                    if feature.plane == "m1"]
        terminals["a"].append(Terminal("a", f"contact at column {column}", [Candidate(("m1", column, 9), features)]))
    router.terminals = terminals
    top = ys[-2] if wall else ys[-4]
    router.add_fixed("m1", (xs[4] - 80, ys[1] - 80, xs[4] + 80, top + 80), STATIC)
    router.add_fixed("m2", (xs[4] - 100, ys[1] - 100, xs[4] + 100, top + 100), STATIC)
    return router


def caged_router(kit_rules, row, flank_gap=None):
    """Two contacts of net a at columns 2 and 8 of a track row, each caged by fixed Metal1 that
    shuts every Metal1 step out of it, so the net must take a Via1 at each contact. The VDDR strip
    lies on the VSS edge as in a cell, and with flank_gap fixed Metal2 stands that far left and
    right of an upright pad at each contact, as high as the pad."""
    rules = kit_rules
    pitch = rules.column_pitch
    xs = [300 + column * pitch for column in range(11)]
    ys = [0] + [530 + number * rules.track_pitch for number in range(17)] + [rules.row_height]
    width = xs[-1] + 300
    router = Router(rules, Grid(xs, ys, {0: "VSS", len(ys) - 1: "VDD"}), ["a", "VDD", "VSS"], {}, width)
    router.add_fixed("m2", island.strip(rules, width), STATIC)
    half = rules.m1_width // 2
    terminals = []
    for column in (2, 8):
        x, y = xs[column], ys[row]
        features = [feature for feature in contact_features(rules, x, y, router.net_id["a"], 0)
                    if feature.plane == "m1"]
        terminals.append(Terminal("a", f"contact at column {column}", [Candidate(("m1", column, row), features)]))

        # one nanometre nearer than M1.b to the far end of every Metal1 step out of the contact
        side = pitch + half + rules.m1_space - 1
        above = rules.track_pitch + half + rules.m1_space - 1
        below = y - above if row > 1 else rules.rail_top + 1
        router.add_fixed("m1", (x - side - 100, below - 100, x - side, y + above + 100), STATIC)
        router.add_fixed("m1", (x + side, below - 100, x + side + 100, y + above + 100), STATIC)
        router.add_fixed("m1", (x - side, y + above, x + side, y + above + 100), STATIC)
        if row > 1:
            router.add_fixed("m1", (x - side, below - 100, x + side, below), STATIC)

        if flank_gap is not None:
            reach = rules.via1_m2_short // 2 + flank_gap
            low, high = y - rules.via1_m2_long // 2, y + rules.via1_m2_long // 2
            router.add_fixed("m2", (x - reach - 200, low, x - reach, high), STATIC)
            router.add_fixed("m2", (x + reach, low, x + reach + 200, high), STATIC)
    router.terminals = {"a": terminals}
    return router


def via_directions(router, net, row):
    """Directions of the net's Via1 pads at the two caged contacts."""
    keys = (router.edge_keys[edge] for edge in router.state[net].vias)
    return sorted((key[1], key[3]) for key in keys if key[1] in (2, 8) and key[2] == row)


def test_via_on_the_lowest_track_row_lays_its_pad_flat(kit_rules):
    """An upright Metal2 pad on the lowest track row would reach into the band along the VSS edge."""
    router = caged_router(kit_rules, 1)
    router.run(["a"], pad_rounds=1, rounds=2)
    assert via_directions(router, "a", 1) == [(2, "flat"), (8, "flat")]
    router.ready()
    upright = router.edge_keys.index(("via", 2, 1, "upright"))
    assert router.profiles[upright][0]


@pytest.mark.parametrize("gap", [210, 209])
def test_via_where_only_the_upright_pad_fits_stands_upright(kit_rules, gap):
    """Metal2 at Mn.b beside an upright pad leaves no room for a flat one; one nanometre nearer
    leaves room for neither."""
    assert gap in (kit_rules.m2_space, kit_rules.m2_space - 1)
    router = caged_router(kit_rules, 9, flank_gap=gap)
    if gap < kit_rules.m2_space:
        with pytest.raises(RouteError, match="cannot route net a"):
            router.run(["a"], pad_rounds=1, rounds=2)
        return
    router.run(["a"], pad_rounds=1, rounds=2)
    assert via_directions(router, "a", 9) == [(2, "upright"), (8, "upright")]
    assert router.profiles[router.edge_keys.index(("via", 2, 9, "flat"))][0]


def test_unroutable_net_is_named(kit_rules):
    router = walled_router(kit_rules, wall=True)
    with pytest.raises(RouteError, match="cannot route net a"):
        router.run(["a"], pad_rounds=2, rounds=2)


def test_net_through_gap_routes(kit_rules):
    router = walled_router(kit_rules, wall=False)
    router.run(["a"], pad_rounds=2, rounds=2)
    assert router.statistics.routing_rounds == 1


@pytest.mark.parametrize("name", ["latch_master", "latch_slave", "enable_select"])
def test_latch_alone_routes(kit_rules, name):
    cell = load(CASES / f"{name}.py")
    drawn = layout.build(cell, kit_rules)
    assert drawn.report["sites"] * kit_rules.site_width == drawn.width


def test_flop_closes_with_another_series_of_turns(kit_rules):
    """The net order of each round comes from a seed; the flop must not depend on the
    one series the build uses. Seed 4 was a listed miss until the conflict-table router,
    and again with the band along the VSS edge until Via1 pads could lie flat."""
    cell = load(ROOT / "cells/apt_dfsbp_1.py")
    assert cell.route_seed != 4
    drawn = layout.build(cell, kit_rules, seed=4)
    assert drawn.report["sites"] == 28


SCRIPT = """
import sys
from aptflopgen import layout, rules
sys.path.insert(0, "tests")
from conftest import load
r = rules.load()
layout.write_gds(layout.build(load("cells/apt_dfsbp_1.py"), r), r, sys.argv[1])
"""


def test_build_in_another_process_equals_the_built_gds(tmp_path):
    """make cells wrote build/gds/apt_dfsbp_1.gds under its own hash seed; one more build in another process,
    with another hash seed, must write the same bytes."""
    built = ROOT / "build" / "gds" / "apt_dfsbp_1.gds"
    if not built.is_file():
        pytest.fail(f"{built} is missing; make cells writes it")
    path = tmp_path / "again.gds"
    environment = dict(os.environ, PYTHONHASHSEED="2")
    subprocess.run([sys.executable, "-c", SCRIPT, str(path)], cwd=ROOT, env=environment, check=True)
    assert hashlib.sha256(path.read_bytes()).hexdigest() == hashlib.sha256(built.read_bytes()).hexdigest()


def test_poly_pad_beside_other_net_is_hard(kit_rules):
    """Another net's gate pad one nanometre nearer than Gat.b clashes in poly and never
    stands; at Gat.b it is clear."""
    pitch = kit_rules.column_pitch
    xs = [300 + column * pitch for column in range(9)]
    ys = [0] + [530 + row * kit_rules.track_pitch for row in range(17)] + [kit_rules.row_height]
    router = Router(kit_rules, Grid(xs, ys, {0: "VSS", len(ys) - 1: "VDD"}), ["a", "b", "VDD", "VSS"], {},
                    xs[-1] + 300)
    line = (ys[3], ys[12])
    router.commit("a", poly_contact_features(kit_rules, xs[2], 130, line, xs[2], ys[8], router.net_id["a"], 7, 0))
    for gap, hard in ((kit_rules.poly_space, False), (kit_rules.poly_space - 1, True)):
        x = xs[2] + kit_rules.poly_pad + gap
        features = poly_contact_features(kit_rules, x, 130, line, x, ys[8], router.net_id["b"], 8, 0)
        router.terminals = {"b": [Terminal("b", "gate", [Candidate(("m1", 4, 8), features)])]}
        assert router.cut_or_poly_clash(features, router.net_id["b"]) is hard
        assert (router.candidate_price("b", ("b", 0), 0) is None) is hard
