import hashlib
import os
import subprocess
import sys

import pytest

from aptflopgen import layout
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


@pytest.mark.xfail(strict=True, reason="listed miss: with the Metal2 band along the VSS edge apt_dfsbp_1 closes "
                                      "for route seeds 1 and 3 alone of 0 to 7 (README section Routing seeds)")
def test_flop_closes_with_another_series_of_turns(kit_rules):
    """The net order of each round comes from a seed; the flop must not depend on the
    one series the build uses. Seed 4 was a listed miss until the conflict-table router,
    and again since the band along the VSS edge that a VDDR strip needs."""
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
