import pytest

from aptflopgen import benchmark
from aptflopgen.benchmark import BenchmarkError

# figures of one delay point, in iteration order (event, pin, delay or slew)
REFERENCE = {
    "clock1": {"Q": (0.200, 0.050), "Q_N": (0.250, 0.040), "energy": 0.001},
    "clock0": {"Q": (0.180, 0.030), "Q_N": (0.220, 0.045), "energy": 0.002},
}


def moved(errors, energy=1.0):
    """The reference figures, each off by its own relative error; energy off by energy."""
    errors = iter(errors)
    found = {}
    for event, entry in REFERENCE.items():
        found[event] = {pin: tuple(value * (1 + next(errors)) for value in figures) for pin, figures in entry.items()
                        if pin != "energy"}
        found[event]["energy"] = entry["energy"] * (1 + energy)
    return found


# worst step error

@pytest.mark.parametrize("errors, worst, where", [
    ([0.05, 0.01, -0.02, 0.03, 0.04, -0.015, 0.025, 0.035], 0.05, "Q delay of clock1: 210.00 ps against 200.00 ps"),
    ([0.035, 0.025, -0.015, 0.04, 0.03, -0.02, 0.01, -0.05], 0.05, "Q_N slew of clock0: 42.75 ps against 45.00 ps"),
])
def test_worst_error_takes_largest(errors, worst, where):
    error, found_where = benchmark.worst_error(moved(errors), REFERENCE)
    assert error == pytest.approx(worst, abs=1e-9)
    assert found_where == where


def test_worst_error_is_relative_to_reference():
    # 300 ps against 200 ps is 50 % of the reference, not a third of the run under test
    error, _ = benchmark.worst_error(moved([0.5, 0, 0, 0, 0, 0, 0, 0]), REFERENCE)
    assert error == pytest.approx(0.5, abs=1e-9)


def test_worst_error_ignores_energy():
    assert benchmark.worst_error(moved([0.0] * 8, energy=9.0), REFERENCE) == (0.0, None)


def test_worst_error_of_missing_event_fails():
    found = moved([0.01] * 8)
    del found["clock0"]
    with pytest.raises(BenchmarkError, match="event clock0 is missing"):
        benchmark.worst_error(found, REFERENCE)


# library projection

def test_projection_by_hand():
    costs = {"delay": 12.0, "search": 0.5, "pulse": 0.25, "fixed": 4.0}
    found = benchmark.projection(costs)
    assert found.keys() == benchmark.LIBRARY.keys()

    # two delay events, twelve searches and four pulse searches:
    # 12 * 2 / 3 + 0.5 * 12 * 9 + 0.25 * 4 * 3 + 4
    assert benchmark.LIBRARY["apt_sdfbp_1"] == (2, 12, 4)
    assert found["apt_sdfbp_1"] == pytest.approx(8.0 + 54.0 + 3.0 + 4.0, abs=1e-9)


# constraint values for the step check

def square(first):
    """A 3 x 3 table whose first entry is first and whose others differ from it."""
    return [[first, first + 0.001, first + 0.002], [first + 0.003, first + 0.004, first + 0.005],
            [first + 0.006, first + 0.007, first + 0.008]]


def constraints(types):
    entries = []
    for timing_type, first in types:
        entry = {"pin": "D", "related": "CLK", "timing_type": timing_type, "rise_constraint": square(first)}
        if timing_type in ("setup_rising", "hold_rising"):
            entry["fall_constraint"] = square(first + 0.5)
        entries.append(entry)
    return {"constraints": entries}


def test_constraint_values_take_first_entries():
    found = constraints([("setup_rising", 0.11), ("hold_rising", -0.02), ("recovery_rising", 0.13),
                         ("removal_rising", -0.14)])
    assert benchmark.constraint_values(found) == pytest.approx({
        ("setup", 1): 0.11, ("setup", 0): 0.61, ("hold", 1): -0.02, ("hold", 0): 0.48,
        ("recovery", 1): 0.13, ("removal", 1): -0.14,
    }, abs=1e-12)


def test_constraint_values_of_unknown_type_fail():
    with pytest.raises(benchmark.BenchmarkError, match="skew_rising"):
        benchmark.constraint_values(constraints([("setup_rising", 0.11), ("skew_rising", 0.2)]))
