import numpy as np
import pytest

from aptflopgen import searches
from aptflopgen.characterize import Job
from aptflopgen.ngspice import subcircuit
from aptflopgen.searches import Search, SearchError
from aptflopgen.timelines import CORNERS, LOADS, Flop, Timeline, loads_of
from aptflopgen.waves import ramp

from conftest import ROOT, extracted_netlist

CASES = ROOT / "tests" / "cases"
STUCK = CASES / "char_stuck.spice"
RESET_FLOP = Flop(force="RESET_B", forced=0)
VDD = 1.2


@pytest.fixture(scope="session")
def extracted():
    return extracted_netlist("sg13g2_dfrbp_1")


def job_of(netlist, cell, folder, program="ngspice"):
    return Job(cell, netlist, subcircuit(netlist, cell)[0], CORNERS["tt"], folder, RESET_FLOP, program)


def resolution(passing, floor):
    return max(floor, searches.RELATIVE * abs(passing))


# least passing offset

@pytest.mark.parametrize("offsets, verdicts, expected", [
    ([0.1, 0.2, 0.3, 0.4], [False, False, True, True], (0.3, 0.2)),
    ([0.1, 0.2, 0.3, 0.4], [True, True, True, True], (0.1, None)),
    ([0.1, 0.2, 0.3, 0.4], [False, False, False, False], (None, 0.4)),
    ([0.1, 0.2, 0.3, 0.4], [True, False, True, True], (0.3, 0.2)),
    ([0.05, 0.13, 0.31, 0.32], [False, True, False, True], (0.32, 0.31)),
])
def test_least_passing(offsets, verdicts, expected):
    assert searches.least_passing(offsets, verdicts) == expected
    assert searches.least_passing(offsets[::-1], verdicts[::-1]) == expected


@pytest.mark.parametrize("offsets, verdicts", [([], []), ([0.1, 0.2], [True]), ([0.1], [True, False])])
def test_least_passing_needs_one_verdict_each(offsets, verdicts):
    with pytest.raises(SearchError):
        searches.least_passing(offsets, verdicts)


# search rounds

def search(low=0.0, high=0.6, standing=False, reference=None):
    return Search("setup", 1, standing, low, high, reference=reference)


@pytest.mark.parametrize("passing", [0.0, 1.0])
def test_bracket_at_resolution_is_resolved(passing):
    at = search()
    at.passing, at.failing = passing, passing - resolution(passing, at.floor)
    assert at.resolved()

    past = search()
    past.passing, past.failing = passing, passing - resolution(passing, past.floor) - 0.001
    assert not past.resolved()


def test_update_sets_result_once_resolved():
    found = search()
    found.update([0.0, 0.2, 0.4, 0.6], [False, False, True, True])
    assert (found.passing, found.failing, found.result) == (0.4, 0.2, None)
    found.update([0.38, 0.39], [False, True])
    assert (found.passing, found.failing, found.result) == (0.39, 0.38, 0.39)


def test_failure_above_pass_fails():
    found = search()
    found.update([0.0, 0.2, 0.4, 0.6], [False, True, True, True])
    with pytest.raises(SearchError, match="above a pass"):
        found.update([0.3], [False])


def test_range_moves_down_when_every_trial_passes():
    found = search(0.0, 0.6)
    found.update([0.0, 0.2, 0.4, 0.6], [True] * 4)
    assert found.failing is None and found.result is None
    assert found.high <= 0.0 and found.low < 0.0
    assert max(found.offsets()) <= 0.0


def test_range_moves_up_when_every_trial_fails():
    found = search(0.0, 0.6)
    found.update([0.0, 0.2, 0.4, 0.6], [False] * 4)
    assert found.passing is None and found.failing == 0.6
    assert found.low >= 0.6 and found.high > 0.6
    assert min(found.offsets()) >= 0.6


# verdict of one trial

@pytest.mark.parametrize("outcome, verdict", [
    ((True, 0.22, 0.0), True),
    ((True, 0.221, 0.0), False),
    ((True, 0.15, 0.0), True),
    ((False, 0.15, 0.0), False),
    ((True, None, 0.0), False),
])
def test_push_out_limit(outcome, verdict):
    assert searches.passes(search(reference=0.2), outcome) is verdict


@pytest.mark.parametrize("outcome, verdict", [
    ((True, None, 0.099), True),
    ((True, None, 0.10), True),
    ((True, None, 0.101), False),
    ((False, None, 0.0), False),
])
def test_glitch_limit(outcome, verdict):
    assert searches.passes(search(standing=True), outcome) is verdict


# aimed trials

def bracket(slacks, failing=0.10, passing=0.20, widths=()):
    """A setup search against a 200 ps CLK to Q (20 ps push-out limit) with both ends found."""
    found = search(reference=0.2)
    found.failing, found.passing = failing, passing
    found.slack = {offset: value for offset, value in zip((failing, passing), slacks)}
    found.widths = list(widths)
    return found


def thirds(failing=0.10, passing=0.20):
    width = passing - failing
    return [failing + width / 3, failing + 2 * width / 3]


def test_aim_by_logarithm_of_push_out():
    # push-out 80 ps failing and 10 ps passing against 20 ps: log 4 / log 8 = 2/3 of the way,
    # then 0.45 of a 20 ps target either side
    found = bracket((0.06, -0.01))
    assert found.target() == pytest.approx(0.02)
    aim = 0.10 + 0.10 * 2 / 3
    assert found.aimed() == pytest.approx([aim - 0.009, aim + 0.009], abs=1e-12)


def test_aim_follows_update():
    found = search(0.0, 0.3, reference=0.2)
    found.update([0.0, 0.1, 0.2, 0.3], [False, False, True, True], [0.1, 0.06, -0.01, -0.015])
    assert (found.failing, found.passing, found.result) == (0.1, 0.2, None)
    aim = 0.10 + 0.10 * 2 / 3
    assert found.offsets() == pytest.approx([aim - 0.009, aim + 0.009], abs=1e-12)


@pytest.mark.parametrize("slacks, expected", [
    # the passing push-out just at the limit puts the aim on the passing end
    ((0.01, 0.0), [0.191, 0.1975]),
    # a failing push-out just over the limit puts it on the failing end
    ((1e-9, -0.01), [0.1525, 0.159]),
])
def test_aim_kept_inside_bracket(slacks, expected):
    found = bracket(slacks, failing=0.15)
    assert found.aimed() == pytest.approx(expected, abs=1e-8)


def test_aim_narrower_than_share_of_width_takes_thirds():
    # a 20 ps target gives trials 18 ps apart, which must exceed 5 % of the bracket
    aim = -0.15 + 0.35 * 2 / 3
    assert bracket((0.06, -0.01), failing=-0.15).aimed() == pytest.approx([aim - 0.009, aim + 0.009], abs=1e-12)
    assert bracket((0.06, -0.01), failing=-0.2).aimed() == pytest.approx(thirds(-0.2), abs=1e-12)


def test_linear_aim_when_passing_push_out_is_small():
    # passing push-out at 4.9 % of the 20 ps limit: straight line through the slacks
    share = 0.06 / (0.06 + 0.01902)
    aim = 0.10 + 0.10 * share
    assert bracket((0.06, -0.01902)).aimed() == pytest.approx([aim - 0.009, aim + 0.009], abs=1e-12)

    # at 5.1 % the logarithm again
    share = (np.log(0.08) - np.log(0.02)) / (np.log(0.08) - np.log(0.00102))
    aim = 0.10 + 0.10 * share
    assert bracket((0.06, -0.01898)).aimed() == pytest.approx([aim - 0.009, aim + 0.009], abs=1e-12)


# on a 50 ps bracket from 150 ps, either end would still leave room for two aimed trials
@pytest.mark.parametrize("slacks", [
    (None, -0.01),
    (0.06, None),
    (None, None),
    (0.0, -0.01),
    (-0.005, -0.01),
    (0.01, 1e-9),
    (0.06, 0.01),
])
def test_lost_or_unordered_slacks_take_thirds(slacks):
    assert bracket(slacks, failing=0.15).aimed() == pytest.approx(thirds(0.15), abs=1e-12)


def test_slack_never_recorded_takes_thirds():
    found = bracket((0.06, -0.01))
    del found.slack[0.10]
    assert found.aimed() == pytest.approx(thirds(), abs=1e-12)


def test_stalled_bracket_takes_thirds():
    aim = 0.10 + 0.10 * 2 / 3
    halved = bracket((0.06, -0.01), widths=(0.2, 0.1))
    assert halved.aimed() == pytest.approx([aim - 0.009, aim + 0.009], abs=1e-12)
    stalled = bracket((0.06, -0.01), widths=(0.2, 0.1001))
    assert stalled.aimed() == pytest.approx(thirds(), abs=1e-12)


def test_standing_search_aims_on_glitch():
    # excursion 40 % failing and 2.5 % passing against the 10 % glitch: log 4 / log 16, half way
    found = Search("removal", 1, True, -0.2, 0.0)
    found.failing, found.passing = -0.12, -0.08
    found.slack = {-0.12: 0.3, -0.08: -0.075}
    assert found.target() == pytest.approx(0.008)
    assert found.aimed() == pytest.approx([-0.1036, -0.0964], abs=1e-12)


# slack of one trial

@pytest.mark.parametrize("outcome, expected", [
    ((True, 1.1 * 0.2, 0.0), 0.0),
    ((True, 1.1 * 0.2 + 0.001, 0.0), 0.001),
    ((True, 0.15, 0.5), -0.07),
    ((False, 0.21, 0.0), None),
    ((True, None, 0.0), None),
])
def test_push_out_slack(outcome, expected):
    found = searches.slack(search(reference=0.2), outcome)
    assert found == (None if expected is None else pytest.approx(expected, abs=1e-12))


@pytest.mark.parametrize("outcome, expected", [
    ((True, None, 0.10), 0.0),
    ((True, None, 0.099), -0.001),
    ((True, None, 0.101), 0.001),
    ((True, 0.3, 0.02), -0.08),
    ((False, None, 0.02), None),
])
def test_glitch_slack(outcome, expected):
    found = searches.slack(search(standing=True), outcome)
    assert found == (None if expected is None else pytest.approx(expected, abs=1e-12))


@pytest.mark.parametrize("standing, outcome", [
    (False, (True, 1.1 * 0.2, 0.0)),
    (False, (True, 1.1 * 0.2 + 0.001, 0.0)),
    (True, (True, None, 0.099)),
    (True, (True, None, 0.10)),
    (True, (True, None, 0.101)),
])
def test_slack_sign_agrees_with_verdict(standing, outcome):
    found = search(standing=standing, reference=None if standing else 0.2)
    assert (searches.slack(found, outcome) > 0) is not searches.passes(found, outcome)


# searches sharing a CLK to Q

SET_FLOP = Flop(force="SET_B", forced=1)


@pytest.mark.parametrize("flop", [RESET_FLOP, SET_FLOP])
def test_references_group_by_edge_q_takes(flop):
    keys = [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0), ("recovery", 1), ("removal", 1),
            ("pulse_clock_1", 1), ("pulse_clock_1", 0), ("pulse_clock_0", 1), ("pulse_clock_0", 0), ("pulse_force_0", 0), ("pulse_force_1", 0)]
    made = {(kind, edge): Search(kind, edge, kind == "removal", 0.0, 0.6) for kind, edge in keys}
    rise = [("setup", 1), ("hold", 0), ("pulse_clock_1", 1), ("pulse_clock_1", 0)]
    fall = [("setup", 0), ("hold", 1), ("pulse_clock_0", 1), ("pulse_clock_0", 0)]
    (fall if flop.forced else rise).insert(2, ("recovery", 1))
    expected = {("clock", 1): rise, ("clock", 0): fall, ("force", flop.forced, 0): [("pulse_force_0", 0)],
                ("force", flop.forced, 1): [("pulse_force_1", 0)]}

    found = searches.references(flop, list(made.values()))
    assert {key: [(search.kind, search.edge) for search in group] for key, group in found.items()} == expected
    for key, group in expected.items():
        assert all(search is made[name] for search, name in zip(found[key], group))


def test_references_leave_out_standing_search():
    removal = Search("removal", 1, True, -0.3, 0.3)
    assert searches.references(RESET_FLOP, [removal]) == {}


def test_reference_of_unknown_kind_fails():
    with pytest.raises(SearchError, match="no reference edge for skew"):
        searches.references(RESET_FLOP, [Search("setup", 1, False, 0.0, 0.6), Search("skew", 1, False, 0.0, 0.6)])

# trials judged at several loads

LIGHT, MIDDLE, HEAVY = LOADS[0], LOADS[2], LOADS[5]


def loaded(standing=False):
    """A setup search whose CLK to Q is 0.2 ns at 1 fF, 0.3 ns at 23.4 fF and 0.5 ns at 108 fF."""
    found = search(standing=standing, reference=None if standing else 0.2)
    if not standing:
        found.references = {LIGHT: 0.2, MIDDLE: 0.3, HEAVY: 0.5}
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_combined_takes_the_load_furthest_over_its_own_delay(order):
    # 10 % over at 23.4 fF scales to 0.22 ns, 4 % over at 1 fF stays 0.208 ns
    outcomes = dict(list({LIGHT: (True, 0.208, 0.0), MIDDLE: (True, 0.33, 0.0)}.items())[::order])
    assert searches.combined(loaded(), outcomes) == (True, pytest.approx(0.22), 0.0)
    outcomes = dict(list({LIGHT: (True, 0.23, 0.0), HEAVY: (True, 0.5, 0.0)}.items())[::order])
    assert searches.combined(loaded(), outcomes) == (True, pytest.approx(0.23), 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_combined_fails_when_one_load_loses_the_value(order):
    lost = dict(list({LIGHT: (True, 0.2, 0.0), MIDDLE: (True, None, 0.3)}.items())[::order])
    assert searches.combined(loaded(), lost) == (True, None, 0.3)
    wrong = dict(list({LIGHT: (True, 0.2, 0.0), MIDDLE: (False, 0.3, 0.0)}.items())[::order])
    assert searches.combined(loaded(), wrong)[0] is False


@pytest.mark.parametrize("order", [1, -1])
def test_combined_standing_takes_the_greatest_excursion(order):
    outcomes = dict(list({LIGHT: (True, None, 0.02), HEAVY: (True, None, 0.09)}.items())[::order])
    assert searches.combined(loaded(standing=True), outcomes) == (True, None, 0.09)


def test_combined_needs_the_delay_of_each_load():
    with pytest.raises(SearchError, match="no CLK to Q at 39 fF"):
        searches.combined(loaded(), {LIGHT: (True, 0.2, 0.0), 0.039: (True, 0.3, 0.0)})
    with pytest.raises(SearchError, match="no outcome"):
        searches.combined(loaded(), {})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_load(order):
    found = loaded()
    # 12 % over at 23.4 fF against 11 % at 108 fF, and both orders of the two
    outcomes = dict(list({MIDDLE: (True, 0.336, 0.0), HEAVY: (True, 0.555, 0.0), LIGHT: (True, 0.2, 0.0)}.items())[::order])
    assert searches.worst_load(found, outcomes) == MIDDLE
    outcomes[HEAVY] = (True, None, 0.5)
    assert searches.worst_load(found, outcomes) == HEAVY
    assert searches.worst_load(found, {LIGHT: (True, 0.22, 0.0), HEAVY: (True, 0.55, 0.0)}) is None


def test_reopen_goes_on_above_the_result():
    found = loaded()
    found.update([0.1, 0.2, 0.3], [False, True, True], [0.05, -0.01, -0.02])
    found.update([0.18, 0.19], [False, True], [0.01, -0.001])
    assert found.result == 0.19
    target = found.target()
    found.reopen(MIDDLE)
    assert (found.failing, found.passing, found.result) == (0.19, None, None)
    assert found.loads == [LIGHT, MIDDLE] and not found.slack and not found.widths
    assert found.offsets() == pytest.approx([0.19 + target, 0.19 + 2 * target, 0.19 + 3 * target])


def test_reopen_without_a_result_fails():
    with pytest.raises(SearchError, match="no result"):
        loaded().reopen(MIDDLE)


def model_session(push_out, calls):
    """A stand-in for searches.session: CLK to Q of 0.2 ns plus 1 ns a pF, pushed out by push_out(offset, load, search)
    as a share of it, the value lost below 50 ps."""
    def session(job, name, episodes, slews, known):
        calls.append((name, sorted({load for _, _, load in episodes})))
        outcomes = {}
        for search, offset, load in episodes:
            reference = 0.2 + load
            search.references[load] = reference
            search.reference = 0.2 + LIGHT
            delay = None if offset < 0.05 else reference * (1 + push_out(offset, load, search))
            outcomes.setdefault((search, offset), {})[load] = (delay is not None, delay, 0.0)
        return outcomes
    return session


def cliff(offset, load, _):
    # at 1 fF the push-out stays under 1 %; from 12.2 fF it is largest at 23.4 fF
    scale = 0.01 if load == LIGHT else 2.0 * np.exp(-abs(load - MIDDLE) / 0.05)
    return scale * np.exp(-(offset - 0.05) / 0.02)


def test_search_goes_on_with_the_load_that_fails(monkeypatch):
    calls = []
    monkeypatch.setattr(searches, "session", model_session(cliff, calls))
    found = searches.constraint_search(None, {("setup", 1): (0.1, 0.1)}, (0.0186, 0.0186), "model", seeded=False)
    result, loads = found["setup", 1]
    assert loads == (LIGHT, MIDDLE)
    assert all(cliff(result, load, None) <= 0.1 for load in LOADS)
    assert cliff(result - 0.01, MIDDLE, None) > 0.1
    confirms = [loads for name, loads in calls if "-c" in name]
    assert confirms[0] == sorted(set(LOADS) - {LIGHT}) and len(confirms) == 2


def test_search_passing_at_every_load_is_confirmed_once(monkeypatch):
    calls = []
    monkeypatch.setattr(searches, "session", model_session(lambda offset, load, _: 0.0, calls))
    found = searches.constraint_search(None, {("setup", 1): (0.1, 0.1)}, (0.0186, 0.0186), "model", seeded=False)
    result, loads = found["setup", 1]
    assert loads == (LIGHT,) and 0.05 <= result <= 0.05 + 0.0186 / 0.6
    assert [name for name, _ in calls if "-c" in name] == ["model-c1"]


def test_search_failing_at_a_new_load_each_check_ends(monkeypatch):
    monkeypatch.setattr(searches, "session", model_session(
        lambda offset, load, search: 0.0 if load in search.loads else 0.5, []))
    with pytest.raises(SearchError, match=f"still fail at a load not judged after {searches.CONFIRMS} checks"):
        searches.constraint_search(None, {("setup", 1): (0.1, 0.1)}, (0.0186, 0.0186), "model", seeded=False)


def test_search_judges_the_loads_it_is_given(monkeypatch):
    calls = []
    monkeypatch.setattr(searches, "session", model_session(lambda offset, load, _: 0.0, calls))
    found = searches.constraint_search(None, {("setup", 1): (0.1, 0.1)}, (0.0186, 0.0186), "model", seeded=False,
                                       loads={("setup", 1): (HEAVY,)})
    assert found["setup", 1][1] == (LIGHT, HEAVY)
    assert calls[0] == ("model-r1", [LIGHT, HEAVY])


# runs on ngspice


@pytest.mark.parametrize("kinds, message", [
    ((("setup", 1), ("setup", 0)), "never stores"),
    ((("removal", 1),), "no boundary"),
])
def test_stuck_cell_has_no_constraint(tmp_path, kinds, message, monkeypatch):
    # four rounds show the limit as well as sixteen
    monkeypatch.setattr(searches, "ROUNDS", 4)
    job = job_of(STUCK, "char_stuck", tmp_path)
    with pytest.raises(SearchError, match=message):
        searches.constraint_search(job, {key: (0.1, 0.5) for key in kinds}, (0.0186, 0.0186), "stuck",
                                       seeded=False)


def test_setup_search_matches_sweep(extracted, tmp_path, monkeypatch):
    # the sweep is at 1 fF, so the search leaves out the session that tries its result at the other loads
    monkeypatch.setattr(searches, "LOADS", LOADS[:1])
    slew = 0.0186
    job = job_of(extracted, "sg13g2_dfrbp_1", tmp_path / "search")
    found = searches.constraint_search(job, {("setup", 1): (0.1, 0.5)}, (slew, slew), "setup", seeded=False)
    result, _ = found["setup", 1]

    # D rises offset ahead of CLK in every episode, on the default fine step
    offsets = [round(0.08 + 0.01 * step, 3) for step in range(23)] + [2.0]
    line = Timeline(RESET_FLOP, CORNERS["tt"], LOADS[0])
    line.move("RESET_B", 1)
    episodes = []
    for offset in offsets:
        line.clock_in(0)
        line.move("CLK", 0)
        clock = line.now + offset + ramp(slew) + 0.3
        line.stimulus.edge("D", 1, clock - offset, slew)
        line.stimulus.edge("CLK", 1, clock, slew)
        line.now = clock + ramp(slew) + 2 * line.wait
        episodes.append((offset, clock, line.now))
    sweep = job_of(extracted, "sg13g2_dfrbp_1", tmp_path / "sweep")
    traces = sweep.transient("sweep", "setup", line, loads_of(RESET_FLOP, LOADS[0]))

    delays = {}
    for offset, clock, end in episodes:
        stored = traces.value("Q", end - 0.01) > 0.95 * VDD
        middle = traces.crossing("Q", 0.5, True, clock - 0.5, end, VDD)
        delays[offset] = middle - clock if stored and middle is not None else None
    reference = delays.pop(2.0)
    assert reference is not None, "Q does not follow D even 2 ns ahead of CLK"
    verdicts = {offset: delay is not None and delay <= 1.10 * reference for offset, delay in delays.items()}
    failing = [offset for offset, verdict in verdicts.items() if not verdict]
    assert failing and failing[-1] < offsets[-2], f"the sweep does not bracket the boundary: {verdicts}"
    least = min(offset for offset in verdicts if offset > failing[-1])

    message = f"search {result:.4f} ns, sweep {least:.3f} ns (last failing {failing[-1]:.3f} ns)"
    floor = max(searches.RESOLUTION, searches.EDGE_SHARE * ramp(slew))
    assert abs(result - least) <= 0.010 + resolution(result, floor), message
    assert result >= failing[-1], message
