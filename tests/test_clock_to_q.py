import pytest

from aptflopgen import clock_to_q, seeds
from aptflopgen.ngspice import SimulationError
from aptflopgen.timelines import Flop

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
CELL = "apt_standin_1"


def test_edges_of_the_stand_in_flop(tmp_path):
    """The stand-in's Q rises 100 ps and falls 200 ps after the clock, plus about 2 ps in its bridges."""
    found = clock_to_q.measure(CELL, CASES / "clock_to_q_standin.spice", tmp_path, {"SET_B": 1})
    assert found["rise"] == pytest.approx(101.5, abs=3)
    assert found["fall"] == pytest.approx(201.5, abs=3)


def test_a_flop_that_never_moves_fails(tmp_path):
    with pytest.raises(SimulationError, match="clock_rise"):
        clock_to_q.measure(CELL, CASES / "clock_to_q_stuck.spice", tmp_path, {"SET_B": 1})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="is missing"):
        clock_to_q.measure(CELL, tmp_path / "none.spice", tmp_path, {})


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="no subcircuit nokit_dff_1"):
        clock_to_q.measure("nokit_dff_1", CASES / "clock_to_q_standin.spice", tmp_path, {})


def test_held_levels_release_the_force_and_take_d():
    assert clock_to_q.holds(Flop(force="SET_B", forced=1)) == {"SET_B": 1}
    assert clock_to_q.holds(Flop(force="RESET_B", forced=0, enable="DE")) == {"RESET_B": 1, "DE": 1}
    assert clock_to_q.holds(Flop()) == {}


def span(low, high):
    return {"span_um": round(high - low, 3), "from_um": low, "to_um": high}


@pytest.mark.parametrize("order", [1, -1])
def test_shared_tracks_count_a_track_on_both_ends(order):
    # tracks every 0.42 um: CLK reaches 0.84 to 2.10, D only 2.10, DE 2.52 alone, Q none
    access = {"CLK": span(0.67, 2.1), "D": span(2.1, 2.52), "DE": span(2.101, 2.94), "Q": span(2.521, 2.939)}
    access = dict(list(access.items())[::order])
    assert seeds.shared(access) == [("CLK", "D", (2100,)), ("D", "DE", (2520,))]


@pytest.mark.parametrize("order", [1, -1])
def test_least_worse_edge_in_either_order(order):
    """Seed 3 has the faster rise and seed 5 the faster worse edge."""
    results = [{"seed": 3, "clock_to_q": {"rise": 240.0, "fall": 251.0}},
               {"seed": 5, "clock_to_q": {"rise": 250.0, "fall": 236.0}}][::order]
    assert seeds.least_worse(results)["seed"] == 5


def test_least_worse_edge_takes_the_lower_seed_on_a_tie():
    results = [{"seed": 6, "clock_to_q": {"rise": 240.0, "fall": 230.0}},
               {"seed": 2, "clock_to_q": {"rise": 230.0, "fall": 240.0}}]
    assert seeds.least_worse(results)["seed"] == 2


def test_measure_stops_where_signoff_extract_fails(tmp_path):
    """A folder without signoff/central.toml and without the seed's layout gives signoff extract nothing."""
    with pytest.raises(seeds.MeasureError, match="apt_dfsbp_1 seed 3: signoff extract failed"):
        seeds.measure_once((str(tmp_path), "apt_dfsbp_1", 3))


def test_measure_refuses_a_cell_without_pin_roles_before_extracting(tmp_path):
    with pytest.raises(seeds.MeasureError, match="nokit_dff_1 has no pin roles"):
        seeds.measure_once((str(tmp_path), "nokit_dff_1", 0))
    assert not (tmp_path / "build").exists()
