import re
from pathlib import Path

import numpy as np
import pytest

from aptflopgen import characterize, liberty, ngspice, rules, searches, tables, timelines, waves
from aptflopgen.characterize import Job
from aptflopgen.ngspice import SimulationError
from aptflopgen.timelines import (CONSTRAINT_SLEWS, CORNERS, LOADS, SLEWS, CharacterisationError, Flop, Timeline,
                                  Trial)
from aptflopgen.waves import Stimulus, WaveError, Waves, ramp

from conftest import ROOT, extracted_netlist

CASES = ROOT / "tests" / "cases"
STUCK = CASES / "char_stuck.spice"
RESET_FLOP = Flop(force="RESET_B", forced=0)
SET_FLOP = Flop(force="SET_B", forced=1)
VDD = 1.2


def job_of(netlist, cell, folder, program="ngspice"):
    return Job(cell, netlist, ngspice.subcircuit(netlist, cell)[0], CORNERS["tt"], folder, RESET_FLOP, program)


# slowest force state

def test_slowest_takes_greatest_delay():
    # the slews run the other way, so a pick by slew would be caught
    slow = {"Q": (0.31, 0.02), "Q_N": (0.10, 0.05)}
    quick = {"Q": (0.30, 0.09), "Q_N": (0.12, 0.01)}
    assert characterize.slowest({"slow": slow, "quick": quick}, "Q") == "slow"
    assert characterize.slowest({"quick": quick, "slow": slow}, "Q") == "slow"
    assert characterize.slowest({"slow": slow, "quick": quick}, "Q_N") == "quick"
    assert characterize.slowest({"quick": quick, "slow": slow}, "Q_N") == "quick"


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacterisationError):
        characterize.slowest({}, "Q")


# seeds of table entries

@pytest.mark.parametrize("table, point, expected", [
    ({(0, 0): 0.10, (0, 1): 0.30, (1, 0): 0.20}, (1, 1), 0.40),
    ({(0, 0): 0.10, (1, 0): 0.25}, (2, 0), 0.40),
    ({(0, 0): 0.10, (0, 1): 0.25}, (0, 2), 0.40),
    ({(0, 0): 0.10}, (1, 0), 0.10),
    ({(0, 0): 0.10}, (0, 1), 0.10),
    ({(0, 0): 0.10}, (1, 1), 0.10),
])
def test_predicted(table, point, expected):
    assert tables.predicted(table, *point) == pytest.approx(expected)


@pytest.mark.parametrize("table", [{}, {(2, 2): 0.10}])
def test_predicted_without_neighbours_is_none(table):
    assert tables.predicted(table, 1, 1) is None


# first step by slope times ramp change
# The first two constraint slews lie 2.074 ns of ramp apart. The hand axes have unequal steps (ramps 0.1,
# 0.2 and 0.5 ns), so a step from the wrong pair of slews would show.
HAND_AXES = (0.06, 0.12, 0.3)


@pytest.mark.parametrize("table, point, axes, expected", [
    ({(0, 0): 0.10}, (1, 0), None, 0.10 + 0.15 * 2.074),
    ({(0, 0): 0.10}, (0, 1), None, 0.10 - 0.06 * 2.074),
    ({(0, 0): 0.10}, (1, 0), HAND_AXES, 0.10 + 0.15 * 0.1),
    ({(0, 0): 0.10}, (0, 1), HAND_AXES, 0.10 - 0.06 * 0.1),
    ({(1, 0): 0.10}, (2, 0), HAND_AXES, 0.10 + 0.15 * 0.3),
    ({(0, 1): 0.10}, (0, 2), HAND_AXES, 0.10 - 0.06 * 0.3),
])
def test_predicted_first_step_by_slope(table, point, axes, expected):
    assert tables.predicted(table, *point, (0.15, -0.06), axes) == pytest.approx(expected, abs=1e-12)


# loads judged from the start

def test_point_judges_the_loads_of_its_neighbours(monkeypatch):
    asked = {}

    def search(job, ranges, slews, name, least=None, seeded=True, loads=None):
        asked[name] = loads
        return {key: (0.1, (LOADS[0],)) for key in ranges}

    monkeypatch.setattr(tables, "constraint_search", search)
    setup = ("setup", 1)
    known = {setup: {(0, 0): 0.1, (0, 1): 0.2, (1, 0): 0.3}}
    judged = {setup: {(0, 0): (LOADS[0], LOADS[3]), (0, 1): (LOADS[0], LOADS[2]), (1, 0): (LOADS[0],),
                      (2, 2): (LOADS[7],)}}
    tables.constraint_point(None, [setup], known, judged, 1, 1)
    assert asked["d1c1"] == {setup: (LOADS[0], LOADS[2], LOADS[3])}

    widths = {("pulse_clock_1", 1): {0: 0.1}}
    judged = {("pulse_clock_1", 1): {0: (LOADS[0], LOADS[2])}}
    tables.pulse_point(None, [("pulse_clock_1", 1)], widths, judged, 1)
    assert asked["pulse_clock_1-s1"] == {("pulse_clock_1", 1): (LOADS[0], LOADS[2])}


def made_energies(flop):
    """0.002 pJ for every edge of the walk that leaves Q, and no figure for one that moves it."""
    energies = {}
    for state, pin in characterize.state_walk(flop, characterize.walk_states(flop)[0]):
        after, moved = characterize.toggled(flop, state, pin)
        key = (pin, characterize.others(flop, state, pin), after[flop.inputs.index(pin)])
        energies.setdefault(key, [])
        if not moved:
            energies[key].append(0.002)
    return energies


# pulse width entry

def hand_result(widths, monkeypatch):
    monkeypatch.setattr(characterize, "area", lambda cell: 1.0)
    job = Job("char_plain", Path("char_plain.spice"), ["Q", "Q_N", "CLK", "D", "VDD", "VSS"], CORNERS["tt"],
              Path("unused"), Flop())
    figure = {"Q": (0.1, 0.02), "Q_N": (0.12, 0.03), "energy": 0.001}
    figures = {point: {"clock1": figure, "clock0": figure} for point in np.ndindex(len(SLEWS), len(LOADS))}
    count = len(CONSTRAINT_SLEWS)
    square = {(row, column): 0.05 for row in range(count) for column in range(count)}
    tables = {(kind, edge): square for kind in ("setup", "hold") for edge in (1, 0)}
    charges = {(pin, level): [0.002] for pin in ("CLK", "D") for level in (1, 0)}
    leakage = [{"when": "CLK", "value": 1.0}]
    return characterize.result(job, figures, None, tables, widths, charges, made_energies(job.flop), leakage)


@pytest.mark.parametrize("swap", [False, True])
def test_pulse_width_is_the_wider_level(swap, monkeypatch):
    first = {1: [0.10, 0.50, 0.90], 0: [0.20, 0.60, 1.00]}
    second = {1: [0.15, 0.45, 0.90], 0: [0.25, 0.55, 1.10]}
    if swap:
        first, second = second, first
    widths = {}
    for edge in (1, 0):
        widths["pulse_clock_1", edge] = dict(enumerate(first[edge]))
        widths["pulse_clock_0", edge] = dict(enumerate(second[edge]))
    clock = hand_result(widths, monkeypatch)["pulse_widths"][0]
    assert clock["pin"] == "CLK"
    assert clock["rise_constraint"] == [0.15, 0.50, 0.90]
    assert clock["fall_constraint"] == [0.25, 0.60, 1.10]


def hand_forced_result(flop, ports, widths, monkeypatch, extra=None):
    """A forced flop's result with every figure made up, and extra constraint tables beside the usual."""
    monkeypatch.setattr(characterize, "area", lambda cell: 1.0)
    job = Job("char_forced", Path("char_forced.spice"), ports, CORNERS["tt"], Path("unused"), flop)
    figure = {"Q": (0.1, 0.02), "Q_N": (0.12, 0.03), "energy": 0.001}
    events = ("clock1", "clock0") + timelines.FORCE_STATES
    figures = {point: {event: figure for event in events} for point in np.ndindex(len(SLEWS), len(LOADS))}
    count = len(CONSTRAINT_SLEWS)
    square = {(row, column): 0.05 for row in range(count) for column in range(count)}
    tables = {(kind, edge): square for kind in ("setup", "hold") for edge in (1, 0)}
    tables |= {(kind, 1): square for kind in ("recovery", "removal")}
    tables |= extra or {}
    charges = {(pin, level): [0.002] for pin in flop.inputs for level in (1, 0)}
    leakage = [{"when": "CLK", "value": 1.0}]
    return characterize.result(job, figures, None, tables, widths, charges, made_energies(flop), leakage)


def hand_set_result(widths, monkeypatch):
    """A set flop's result with every figure made up; only the pulse widths matter."""
    return hand_forced_result(SET_FLOP, ["Q", "Q_N", "CLK", "D", "SET_B", "VDD", "VSS"], widths, monkeypatch)


@pytest.mark.parametrize("swap", [False, True])
def test_force_pulse_is_the_wider_clock_level(swap, monkeypatch):
    low, high = [0.10, 0.40, 0.90], [0.12, 0.35, 0.95]
    if swap:
        low, high = high, low
    widths = {("pulse_clock_1", edge): dict(enumerate([0.2, 0.5, 0.9])) for edge in (1, 0)}
    widths |= {("pulse_clock_0", edge): dict(enumerate([0.2, 0.5, 0.9])) for edge in (1, 0)}
    widths["pulse_force_0", 0] = dict(enumerate(low))
    widths["pulse_force_1", 0] = dict(enumerate(high))
    force = hand_set_result(widths, monkeypatch)["pulse_widths"][1]
    assert force["pin"] == "SET_B"
    assert force["fall_constraint"] == [0.12, 0.40, 0.95]


def test_force_pulse_holds_the_clock_level_its_name_gives():
    for level in (0, 1):
        line = Timeline(SET_FLOP, CORNERS["tt"], LOADS[0])
        line.move("D", 0)
        line.move("SET_B", 1)
        event = timelines.trial_episode(line, timelines.Trial(f"pulse_force_{level}", 0, 0.2), (0.0186, 0.0186))
        assert line.stimulus.level("CLK", event.middle) == level
        assert line.stimulus.level("D", event.middle) == 0


# CLK to Q beside the kit

def kit_result(rise, fall):
    """sg13g2_dfrbp_1 whose CLK to Q tables hold rise and fall at the compared point, 9 ns elsewhere."""
    row, column = SLEWS.index(0.0966), LOADS.index(0.0234)

    def filled(value):
        values = [[9.0] * len(LOADS) for _ in SLEWS]
        values[row][column] = value
        return values

    return {
        "cell": "sg13g2_dfrbp_1",
        "index": {"slew": list(SLEWS), "load": list(LOADS), "constraint": list(CONSTRAINT_SLEWS)},
        "delays": [
            {"pin": "Q_N", "related": "CLK", "cell_rise": filled(0.5), "cell_fall": filled(0.5)},
            {"pin": "Q", "related": "RESET_B", "cell_fall": filled(0.6)},
            {"pin": "Q", "related": "CLK", "cell_rise": filled(rise), "cell_fall": filled(fall)},
        ],
    }


def test_kit_comparison():
    path = rules.kit_file(characterize.KIT_LIBERTY["tt"])
    kit = {}
    for table in ("cell_rise", "cell_fall"):
        index_1, index_2, values = liberty.kit_table(path, "sg13g2_dfrbp_1", "Q", "CLK", table, "rising_edge")
        kit[table] = values[index_1.index(0.0966)][index_2.index(0.0234)]

    lines = characterize.kit_comparison(kit_result(0.300, 0.240), "tt").splitlines()
    assert lines[0] == "CLK to Q at 0.0966 ns and 0.0234 pF, ours against the kit's Liberty:"
    assert len(lines) == 3
    for line, table, ours in zip(lines[1:], ("cell_rise", "cell_fall"), (0.300, 0.240)):
        match = re.fullmatch(r"  (\w+) +(\S+) ps  kit +(\S+) ps  \((\S+) %\)", line)
        assert match, line
        assert match.group(1) == table
        assert float(match.group(2)) == pytest.approx(ours * 1e3, abs=0.05)
        assert float(match.group(3)) == pytest.approx(kit[table] * 1e3, abs=0.05)
        assert float(match.group(4)) == pytest.approx(100 * (ours / kit[table] - 1), abs=0.05)


def test_kit_comparison_at_unknown_corner_fails():
    with pytest.raises(timelines.CharacterisationError, match="ff"):
        characterize.kit_comparison(kit_result(0.300, 0.240), "ff")


# stimulus

def test_pwl_of_one_edge():
    stimulus = Stimulus(VDD, {"D": 0})
    assert stimulus.edge("D", 1, 1.0, 0.06) == pytest.approx(1.05)
    assert stimulus.pwl("D") == "0.000000n 0 0.950000n 0 1.050000n 1.2"
    assert ramp(0.06) == pytest.approx(0.1)


def test_edge_may_start_where_the_last_ends():
    stimulus = Stimulus(VDD, {"D": 0})
    end = stimulus.edge("D", 1, 1.0, 0.06)
    stimulus.edge("D", 0, end + 0.05, 0.06)
    assert stimulus.level("D", 2.0) == 0


def test_overlapping_edges_fail():
    stimulus = Stimulus(VDD, {"D": 0})
    end = stimulus.edge("D", 1, 1.0, 0.06)
    with pytest.raises(WaveError, match="overlaps"):
        stimulus.edge("D", 0, end + 0.05 - 0.001, 0.06)


def test_edge_to_held_level_fails():
    stimulus = Stimulus(VDD, {"D": 0})
    with pytest.raises(WaveError, match="already"):
        stimulus.edge("D", 0, 1.0, 0.06)
    stimulus.edge("D", 1, 1.0, 0.06)
    with pytest.raises(WaveError, match="already"):
        stimulus.edge("D", 1, 2.0, 0.06)


def test_edge_before_time_zero_fails():
    stimulus = Stimulus(VDD, {"D": 0})
    with pytest.raises(WaveError, match="before time zero"):
        stimulus.edge("D", 1, 0.049, 0.06)
    stimulus.edge("D", 1, 0.051, 0.06)


def test_setup_trial_with_late_data_stays_in_its_episode():
    line = Timeline(RESET_FLOP, CORNERS["tt"], LOADS[0])
    line.move("D", 1)
    line.move("RESET_B", 1)
    event = timelines.trial_episode(line, Trial("setup", 1, -3.0), (0.0186, 0.0186))
    assert line.stimulus.edges["D"][-1][1] <= event.end
    timelines.trial_episode(line, Trial("setup", 1, 0.2), (0.0186, 0.0186))


# waves

RAMP = Waves(np.array([0.0, 1.0, 2.0, 3.0, 4.0]), {"q": np.array([0.0, 0.0, 1.2, 1.2, 0.0])}, {})


@pytest.mark.parametrize("fraction, rising, after, before, expected", [
    (0.5, True, 0.0, None, 1.5),
    (0.25, True, 0.0, 4.0, 1.25),
    (0.5, False, 0.0, None, 3.5),
    (0.2, False, 2.0, 4.0, 3.8),
    (0.5, True, 2.0, None, None),
    (0.5, True, 1.6, None, None),
    (0.5, False, 0.0, 3.2, None),
])
def test_crossing(fraction, rising, after, before, expected):
    found = RAMP.crossing("Q", fraction, rising, after, before, VDD)
    assert found == (None if expected is None else pytest.approx(expected))


@pytest.mark.parametrize("after, before", [(1.2, 2.5), (0.0, 1.7)])
def test_crossing_near_window_ends(after, before):
    assert RAMP.crossing("Q", 0.5, True, after, before, VDD) == pytest.approx(1.5)


def test_charge_of_delivering_supply():
    constant = Waves(np.array([0.0, 1.0, 2.0, 3.0]), {}, {"vvdd": np.full(4, -1e-3), "vd": np.full(4, 1e-3)})
    assert constant.charge("vvdd", 0.5, 2.5) == pytest.approx(2.0)
    assert constant.charge("vd", 0.5, 2.5) == pytest.approx(-2.0)


COLUMNS = ["v(q)", "i(vvdd)"]


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(q) i(vvdd)\n 0 0 0\n 1e-09 1.2 -1e-3\n")
    found = waves.read(path, COLUMNS)
    assert list(found.time) == pytest.approx([0.0, 1.0])
    assert list(found.volts["q"]) == [0.0, 1.2] and list(found.amps["vvdd"]) == [0.0, -1e-3]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (" time v(q_n) i(vvdd)\n 0 0 0\n 1e-09 1.2 0\n", "columns"),
    (" time v(q) i(vvdd)\n 0 0 0\n 1e-09 1.2x 0\n", "not a number"),
    (" time v(q) i(vvdd)\n 0 0 0\n 1e-09 nan 0\n", "not finite"),
    (" time v(q) i(vvdd)\n 0 0 0\n 1e-09 inf 0\n", "not finite"),
    (" time v(q) i(vvdd)\n 1e-09 0 0\n 0.5e-09 1.2 0\n", "back in time"),
    (" time v(q) i(vvdd)\n 0 0 0\n", "no table"),
])
def test_bad_wave_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        waves.read(path, COLUMNS)


# runs on ngspice

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        characterize.run_cell("sg13g2_dfrbp_1", "tt", tmp_path / "sg13g2_dfrbp_1.spice", tmp_path / "run", 1)


def test_netlist_without_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="no subcircuit sg13g2_dfrbp_1"):
        characterize.run_cell("sg13g2_dfrbp_1", "tt", STUCK, tmp_path / "run", 1)


@pytest.mark.parametrize("script, message", [
    ("char_garbled.sh", "wave.txt"),
    ("char_silent.sh", "wave.txt is missing"),
    ("char_short.sh", "stopped at 1.000 ns"),
    ("char_error.sh", "exited with 1 .*Error: no such vector"),
])
def test_bad_simulator_output_fails(tmp_path, script, message):
    job = job_of(STUCK, "char_stuck", tmp_path, str(CASES / script))
    line = timelines.delay_timeline(RESET_FLOP, job.corner, SLEWS[0], LOADS[0])
    with pytest.raises(SimulationError, match=message):
        job.transient("delay", "s0l0", line, timelines.loads_of(RESET_FLOP, LOADS[0]))


# quiet edges

def quiet_job(monkeypatch, moves):
    """A set flop whose outputs follow the walk, with a 50 ps bump of moves[pin] volts within the window of the
    first edge that leaves Q."""
    job = Job("char_set", Path("char_set.spice"), ["Q", "Q_N", "CLK", "D", "SET_B", "VDD", "VSS"], CORNERS["tt"],
              Path("unused"), SET_FLOP)

    def transient(kind, name, line, loads, **options):
        time = np.linspace(0.0, line.now + 0.5, 20001)
        q = np.zeros_like(time)
        # each expected level holds from just after the expectation before it, within the next edge's window
        previous = -1.0
        for moment, levels in line.expected:
            q[time > previous + 0.005] = levels["Q"]
            previous = moment
        _, marks = characterize.quiet_timeline(SET_FLOP, CORNERS["tt"])
        middle = next(mark[4] for mark in marks if not mark[3])
        bump = ((time > middle) & (time < middle + 0.05)).astype(float)
        volts = {"q": 1.2 * q + moves.get("Q", 0.0) * bump, "q_n": 1.2 * (1 - q) + moves.get("Q_N", 0.0) * bump}
        amps = {f"v{pin}": np.zeros_like(time) for pin in ("clk", "d", "set_b", "vdd", "vss")}
        return Waves(time, volts, amps)

    monkeypatch.setattr(job, "transient", transient)
    return job


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_quiet_edges_fail_at_five_percent(pin, monkeypatch):
    other = "Q_N" if pin == "Q" else "Q"
    with pytest.raises(CharacterisationError, match=f"{pin} moved by 0.060 V after the"):
        characterize.quiet_figures(quiet_job(monkeypatch, {pin: 0.06, other: 0.01}))
    with pytest.raises(CharacterisationError, match=f"{pin} moved by 1.200 V after the"):
        characterize.quiet_figures(quiet_job(monkeypatch, {pin: 1.2}))


def test_quiet_edges_pass_just_under_five_percent(monkeypatch):
    charges, energies = characterize.quiet_figures(quiet_job(monkeypatch, {"Q": 0.0599, "Q_N": 0.0599}))
    assert ("CLK", 1) in charges
    assert energies["SET_B", (("CLK", 0), ("D", 0), ("Q", 1)), 0] == [0.0]
    # the rise of CLK with D high and Q low moves Q, so it has no figure of its own
    assert energies["CLK", (("D", 1), ("SET_B", 1), ("Q", 0)), 1] == []


def test_quiet_output_at_the_wrong_level_fails(monkeypatch):
    job = quiet_job(monkeypatch, {})
    made = job.transient

    def flipped(kind, name, line, loads, **options):
        found = made(kind, name, line, loads)
        return Waves(found.time, {"q": found.volts["q_n"], "q_n": found.volts["q"]}, found.amps)

    monkeypatch.setattr(job, "transient", flipped)
    with pytest.raises(CharacterisationError, match="quiet edges: Q at"):
        characterize.quiet_figures(job)


@pytest.mark.parametrize("flop", [RESET_FLOP, SET_FLOP, Flop(force="RESET_B", forced=0, enable="DE"),
                                  Flop(force="RESET_B", forced=0, q_n=None)], ids=["reset", "set", "enable", "q_only"])
def test_walk_takes_every_edge_from_every_steady_state(flop):
    states = characterize.walk_states(flop)
    walk = characterize.state_walk(flop, states[0])
    assert {(state, pin) for state, pin in walk} == {(state, pin) for state in states for pin in flop.inputs}
    # each edge starts where the one before it ended
    for (state, pin), (following, _) in zip(walk, walk[1:]):
        assert characterize.toggled(flop, state, pin)[0] == following


def test_walk_states_keep_q_at_the_forced_level():
    states = characterize.walk_states(SET_FLOP)
    assert len(states) == 12
    force = SET_FLOP.inputs.index("SET_B")
    assert all(state[-1] == 1 for state in states if state[force] == 0)


@pytest.mark.parametrize("state, pin, expected", [
    # CLK, D, SET_B, Q
    ((0, 1, 1, 0), "CLK", ((1, 1, 1, 1), True)),
    ((0, 0, 1, 1), "CLK", ((1, 0, 1, 0), True)),
    ((0, 1, 1, 1), "CLK", ((1, 1, 1, 1), False)),
    ((1, 0, 1, 1), "CLK", ((0, 0, 1, 1), False)),
    ((1, 0, 1, 0), "SET_B", ((1, 0, 0, 1), True)),
    ((1, 0, 0, 1), "SET_B", ((1, 0, 1, 1), False)),
    ((0, 0, 0, 1), "CLK", ((1, 0, 0, 1), False)),
])
def test_toggled(state, pin, expected):
    assert characterize.toggled(SET_FLOP, state, pin) == expected


def test_enable_low_keeps_q_at_the_clock():
    flop = Flop(force="RESET_B", forced=0, enable="DE")
    # CLK, D, DE, RESET_B, Q
    assert characterize.toggled(flop, (0, 1, 0, 1, 0), "CLK") == ((1, 1, 0, 1, 0), False)
    assert characterize.toggled(flop, (0, 1, 1, 1, 0), "CLK") == ((1, 1, 1, 1, 1), True)


def test_others_leave_out_q_while_forced():
    assert characterize.others(SET_FLOP, (0, 1, 0, 1), "CLK") == (("D", 1), ("SET_B", 0))
    assert characterize.others(SET_FLOP, (0, 1, 1, 0), "CLK") == (("D", 1), ("SET_B", 1), ("Q", 0))
    assert characterize.others(SET_FLOP, (0, 1, 0, 1), "SET_B") == (("CLK", 0), ("D", 1), ("Q", 1))


def test_walk_from_a_state_the_force_rules_out_fails():
    with pytest.raises(CharacterisationError, match="no steady state"):
        characterize.state_walk(SET_FLOP, (0, 0, 0, 0))


def test_input_power_books_an_edge_that_moves_q_as_zero():
    energies = {("CLK", (("D", 1), ("Q", 0)), 1): [], ("CLK", (("D", 1), ("Q", 0)), 0): [0.02, 0.03],
                ("CLK", (("D", 1), ("Q", 1)), 1): [0.01]}
    entries = characterize.input_power(Flop(), "CLK", energies)
    assert entries == [{"pin": "CLK", "when": "D&!Q", "rise_power": 0.0, "fall_power": pytest.approx(0.025)},
                       {"pin": "CLK", "when": "D&Q", "rise_power": 0.01, "fall_power": 0.0}]


def test_input_power_of_a_pin_never_moved_fails():
    with pytest.raises(CharacterisationError, match="no quiet edge of D"):
        characterize.input_power(Flop(), "D", {("CLK", (("D", 1),), 1): [0.01]})


# data enable

ENABLE_FLOP = Flop(force="RESET_B", forced=0, enable="DE")


@pytest.mark.parametrize("kind, edge, expected", [
    ("enable_setup_1", 1, False), ("enable_setup_0", 0, True),
    ("enable_hold_1", 1, True), ("enable_hold_0", 0, False),
    ("removal", 1, True), ("setup", 0, False), ("hold", 1, False),
])
def test_standing_searches(kind, edge, expected):
    assert searches.standing(kind, edge) is expected


@pytest.mark.parametrize("kind, expected", [
    ("enable_setup_0", "setup"), ("enable_hold_1", "hold"), ("setup", "setup"), ("recovery", "recovery"),
])
def test_family_of_kinds(kind, expected):
    assert searches.family(kind) == expected


def test_enable_groups_take_both_levels_of_d():
    groups = tables.constraint_groups(ENABLE_FLOP)
    assert set(groups["enable_setup"]) == {(f"enable_setup_{value}", edge) for value in (0, 1) for edge in (0, 1)}
    assert set(groups["enable_hold"]) == {(f"enable_hold_{value}", edge) for value in (0, 1) for edge in (0, 1)}
    assert "enable_setup" not in tables.constraint_groups(RESET_FLOP)


@pytest.mark.parametrize("kind, edge, stored", [
    ("enable_setup_1", 1, 1), ("enable_setup_1", 0, 0), ("enable_setup_0", 1, 0), ("enable_setup_0", 0, 1),
    ("enable_hold_1", 0, 1), ("enable_hold_1", 1, 0), ("enable_hold_0", 0, 0), ("enable_hold_0", 1, 1),
])
def test_enable_episode(kind, edge, stored):
    """D holds the digit of the kind, Q starts at the other level, and DE moves by edge either side of CLK."""
    line = Timeline(ENABLE_FLOP, CORNERS["tt"], LOADS[0])
    line.move("D", 1)
    line.move("RESET_B", 1)
    offset = 0.2
    event = timelines.trial_episode(line, Trial(kind, edge, offset), (0.0186, 0.0186))
    value = int(kind[-1])
    assert event.outputs == {"Q": stored, "Q_N": 1 - stored}
    assert line.stimulus.level("D", event.middle) == value
    begin, end, before, after = line.stimulus.edges["DE"][-1]
    assert (before, after) == (1 - edge, edge)
    expected = event.middle - offset if "setup" in kind else event.middle + offset
    assert (begin + end) / 2 == pytest.approx(expected)


def test_clock_in_raises_the_enable_first():
    line = Timeline(ENABLE_FLOP, CORNERS["tt"], LOADS[0])
    line.move("RESET_B", 1)
    line.move("DE", 0)
    line.clock_in(1)
    clock_edge = line.stimulus.edges["CLK"][-1][0]
    assert line.stimulus.level("DE", clock_edge) == 1


def test_enable_leakage_states_cover_de():
    states = characterize.leakage_states(ENABLE_FLOP)
    assert len(states) == 24
    assert {state["DE"] for state in states} == {0, 1}
    assert len({characterize.when(ENABLE_FLOP, state) for state in states}) == 24


def hand_enable_result(first, second, monkeypatch):
    """An enable flop's result with every figure made up; the two levels of D give first and second."""
    count = len(CONSTRAINT_SLEWS)
    points = [(row, column) for row in range(count) for column in range(count)]
    extra = {}
    for kind in ("enable_setup", "enable_hold"):
        for edge in (1, 0):
            extra[f"{kind}_1", edge] = {point: first + 0.01 * edge for point in points}
            extra[f"{kind}_0", edge] = {point: second + 0.01 * edge for point in points}
    widths = {(name, edge): dict(enumerate([0.2, 0.5, 0.9])) for name in ("pulse_clock_1", "pulse_clock_0")
              for edge in (1, 0)}
    widths |= {(name, 0): dict(enumerate([0.2, 0.5, 0.9])) for name in ("pulse_force_0", "pulse_force_1")}
    ports = ["Q", "Q_N", "CLK", "D", "DE", "RESET_B", "VDD", "VSS"]
    return hand_forced_result(ENABLE_FLOP, ports, widths, monkeypatch, extra)


@pytest.mark.parametrize("first, second", [(0.08, 0.11), (0.11, 0.08)])
def test_enable_constraint_is_the_greater_level_of_d(first, second, monkeypatch):
    found = hand_enable_result(first, second, monkeypatch)
    entries = {entry["timing_type"]: entry for entry in found["constraints"] if entry["pin"] == "DE"}
    assert set(entries) == {"setup_rising", "hold_rising"}
    for entry in entries.values():
        assert entry["related"] == "CLK"
        assert entry["rise_constraint"][1][2] == pytest.approx(0.12)
        assert entry["fall_constraint"][0][0] == pytest.approx(0.11)
    assert found["ff"]["next_state"] == "(D&DE) | (IQ&!DE)"
    assert found["pins"]["D"]["nextstate_type"] == "data"
    assert "DE" in found["pins"] and found["pins"]["DE"]["direction"] == "input"


def test_enable_result_without_a_level_of_d_fails(monkeypatch):
    original = characterize.result

    def dropped(job, figures, chosen, tables, *rest):
        del tables["enable_hold_0", 1]
        return original(job, figures, chosen, tables, *rest)

    monkeypatch.setattr(characterize, "result", dropped)
    with pytest.raises(KeyError):
        hand_enable_result(0.1, 0.1, monkeypatch)


def test_enable_result_writes_liberty_and_verilog(monkeypatch, tmp_path):
    """The ff group keeps IQ in next_state, and the Verilog names D as the data of each clock path."""
    from aptflopgen import verilog

    found = hand_enable_result(0.08, 0.11, monkeypatch)
    path = tmp_path / "enable.lib"
    path.write_text(liberty.library([found], "enable", CORNERS["tt"]))
    text = verilog.Cell(path, "char_forced").text("test")
    assert "wire next_state = (D & DE) | (IQ & ~DE);" in text
    assert "(posedge CLK => (Q +: D))" in text
    assert "$setuphold(posedge CLK, DE, 0.120, 0.120, notifier);" in text


# set-up time of D and the enable before a clock edge

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_data_and_enable_wait_longer_than_a_clock_move(corner):
    line = timelines.Timeline(ENABLE_FLOP, timelines.CORNERS[corner], timelines.LOADS[0])
    waits = {}
    for pin, level in (("CLK", 1), ("D", 1), ("DE", 0), ("RESET_B", 1)):
        before = line.now
        middle = line.move(pin, level)
        waits[pin] = line.now - (middle + ramp(timelines.QUICK) / 2)
        assert line.now > before
    settled = timelines.settle(timelines.CORNERS[corner], 0.0)
    assert waits["CLK"] == pytest.approx(timelines.GAP) and waits["RESET_B"] == pytest.approx(timelines.GAP)
    assert settled > timelines.GAP
    assert waits["D"] == pytest.approx(settled)
    assert waits["DE"] == pytest.approx(waits["D"])


@pytest.mark.parametrize("order", [("apt_dfsbp_1", "sg13g2_dfrbp_1"), ("sg13g2_dfrbp_1", "apt_dfsbp_1")])
def test_missing_netlist_stops_before_any_run(tmp_path, capsys, order):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "apt_dfsbp_1.spice").write_text(extracted_netlist("apt_dfsbp_1").read_text())
    library = tmp_path / "aptflop_tt.lib"
    library.write_text("written before")
    code = characterize.main([*order, "--corner", "tt", "--extracted", str(extracted), "--out", str(tmp_path / "out"),
                              "--lib", str(library)])
    assert code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == (f"aptflopgen: sg13g2_dfrbp_1 at tt: netlist {extracted / 'sg13g2_dfrbp_1.spice'} is missing; "
                            "signoff extract writes it (make extracted for our cells, make kit-extracted for the kit's)\n")
    assert library.read_text() == "written before"
    assert not (tmp_path / "out").exists()


def test_progress_every_ten_ngspice_runs(tmp_path):
    # the stand-in stops at 1 ns, so each transient fails after its run is counted
    job = job_of(STUCK, "char_stuck", tmp_path, str(CASES / "char_short.sh"))
    shown = []
    job.progress = lambda runs, transients: shown.append((runs, transients))
    line = timelines.delay_timeline(RESET_FLOP, job.corner, SLEWS[0], LOADS[0])
    loads = timelines.loads_of(RESET_FLOP, LOADS[0])
    for run in range(25):
        with pytest.raises(SimulationError, match="stopped at 1.000 ns"):
            job.transient("delay", f"run{run}", line, loads)
    assert shown == [(10, 10), (20, 20)]
    assert sum(job.sessions.values()) == 25


def test_summary_names_the_searches_judged_at_more_loads(tmp_path):
    job = job_of(STUCK, "char_stuck", tmp_path)
    job.judged = {("pulse_clock_0", 1): {0: (0.001, 0.0234), 1: (0.001,)},
                  ("hold", 0): {(0, 2): (0.001, 0.0122), (1, 1): (0.001,)}}
    lines = characterize.summary(job, 1.0).splitlines()[1:]
    assert lines == ["  hold edge 0 at 0.0186/2.5074 ns judged at 1, 12.2 fF",
                     "  pulse_clock_0 edge 1 at 0.0186 ns judged at 1, 23.4 fF"]
