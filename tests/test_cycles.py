import os
import re
import shutil
import subprocess

import pytest

from aptflopgen import cycles, ngspice
from aptflopgen.cycles import PATTERN, VDD, BenchError, Clock
from aptflopgen.ngspice import SimulationError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
STUCK = CASES / "cycles_stuck.spice"


@pytest.fixture(scope="session")
def extracted():
    gds = ROOT / "build" / "gds" / "apt_dfsbp_1.gds"
    netlist = ROOT / "build" / "extracted" / "apt_dfsbp_1.spice"
    if not gds.is_file():
        pytest.fail("build/gds/apt_dfsbp_1.gds is missing, so run make cells before the tests")
    if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
        done = subprocess.run(["signoff", "extract", "signoff/central.toml", "apt_dfsbp_1"],
                              cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not netlist.is_file():
            pytest.fail(f"signoff extract of apt_dfsbp_1 failed: {done.stdout}{done.stderr}")
    return netlist


def copied(name, folder):
    shutil.copy(CASES / name, folder / name)
    return folder / name


def volts(pattern):
    return [VDD * bit for bit in pattern]


# deck

@pytest.mark.parametrize("slew, edge, length", [(0.0186, 0.031, 15.928), (2.5074, 4.179, 99.925)])
def test_deck_edges(slew, edge, length):
    text = cycles.deck("cycles_stuck", STUCK, slew)
    lines = text.splitlines()
    assert lines[0].startswith("* cycles_stuck eight clock cycles")

    pulse = re.search(r"^Vclk clk 0 PULSE\(0 1.2 (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)$", text, re.MULTILINE)
    rise, fall = float(pulse.group(2)), float(pulse.group(3))
    assert rise == pytest.approx(edge) and fall == pytest.approx(edge)
    assert 0.6 * rise == pytest.approx(slew)
    assert f".tran 10p {Clock(slew).length:.9g}n 0 10p" in lines
    assert Clock(slew).length == pytest.approx(length, abs=1e-3)


@pytest.mark.parametrize("slew", [0.0186, 2.5074])
def test_data_changes_and_samples_in_low_phase(slew):
    clock = Clock(slew)
    for cycle in range(len(PATTERN)):
        low_start = clock.rising(cycle) + 2 * clock.edge + clock.flat
        low_end = clock.rising(cycle + 1)
        assert low_start < clock.data_change(cycle) < clock.sample(cycle) < low_end


def test_pattern_makes_q_rise_and_fall():
    changes = list(zip(PATTERN, PATTERN[1:]))
    assert changes.count((0, 1)) >= 2 and changes.count((1, 0)) >= 2


def test_unknown_pin_fails():
    with pytest.raises(BenchError, match="bench: unknown pin TEST$"):
        cycles.deck("cycles_unknown_pin", CASES / "cycles_unknown_pin.spice", 0.0186)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        cycles.bench("apt_dfsbp_1", tmp_path / "apt_dfsbp_1.spice", 0.0186, tmp_path / "run")


def test_missing_subcircuit_fails():
    with pytest.raises(SimulationError, match="no subcircuit apt_dfsbp_1"):
        cycles.deck("apt_dfsbp_1", STUCK, 0.0186)


@pytest.mark.parametrize("slew", [0.0, -0.0186, float("nan")])
def test_slew_out_of_range_fails(slew):
    with pytest.raises(BenchError, match="slew"):
        cycles.deck("cycles_stuck", STUCK, slew)


# levels

def test_levels_just_inside_pass():
    q = [VDD * (0.81 if bit else 0.19) for bit in PATTERN]
    q_n = [VDD * (0.19 if bit else 0.81) for bit in PATTERN]
    assert cycles.check(q, q_n) == PATTERN


@pytest.mark.parametrize("fraction", [0.79, 0.21])
def test_q_just_past_level_fails(fraction):
    q = volts(PATTERN)
    q[0] = VDD * fraction
    with pytest.raises(BenchError, match="Q at .* after edge 1 "):
        cycles.check(q, volts(1 - bit for bit in PATTERN))


@pytest.mark.parametrize("fraction", [0.21, 0.79])
def test_zero_just_past_level_fails(fraction):
    q = volts(PATTERN)
    q[1] = VDD * fraction
    with pytest.raises(BenchError, match="Q at .* after edge 2 "):
        cycles.check(q)


def test_q_n_equal_to_q_fails():
    with pytest.raises(BenchError, match="Q_N at 1.200 V after edge 1 "):
        cycles.check(volts(PATTERN), volts(PATTERN))


def test_every_wrong_edge_is_listed():
    q = volts(PATTERN)
    q[0], q[7] = q[7], q[0]
    with pytest.raises(BenchError, match="after edge 1 .*after edge 8 "):
        cycles.check(q)


def test_short_sample_list_fails():
    with pytest.raises(BenchError, match="samples"):
        cycles.check(volts(PATTERN)[:7])


# ngspice output

GOOD = "  Measurements for Transient Analysis\n\nq1                  =  1.199999e+00\nq2 = -2.5e-04 targ= 1e-9\n"


def test_output_parses():
    assert ngspice.measures(GOOD, ["q1", "q2"]) == {"q1": 1.199999, "q2": -2.5e-4}


@pytest.mark.parametrize("text, message", [
    ("q1                  =  1.2e+0x\n", "reads '1.2e\\+0x'"),
    ("q1                  =  failed\n", "failed"),
    ("Error: measure  q1  when(WHEN) : out of interval\n .measure tran q1 when v(q)=5 failed!\n", "Error"),
    ("q2 = 1.0\n", "q1 is missing"),
    ("", "q1 is missing"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.measures(text, ["q1"])


# runner

def test_run_returns_measures_and_cpu(tmp_path):
    run = ngspice.run(copied("cycles_divider.spice", tmp_path))
    assert run.measures["half"] == pytest.approx(0.6, rel=1e-3)
    assert run.measures["cross"] == pytest.approx(0.5e-9, rel=1e-2)
    assert run.cpu_seconds > 0
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match="never"):
        ngspice.run(copied("cycles_failed_measure.spice", tmp_path))


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1 .*cycles_nowhere"):
        ngspice.run(copied("cycles_unknown_subcircuit.spice", tmp_path))


def test_missing_include_fails(tmp_path):
    with pytest.raises(SimulationError, match="cycles_absent.spice, which is missing"):
        ngspice.run(copied("cycles_missing_include.spice", tmp_path))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        ngspice.run(tmp_path / "cycles_absent.spice")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="not on the PATH"):
        ngspice.run(copied("cycles_divider.spice", tmp_path), program="ngspice-absent")


def test_kit_paths_written_out(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    text = ngspice.spiceinit()
    assert "nokit" not in text and "$PDK" not in text
    assert f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in text


def test_no_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        ngspice.spiceinit()


# bench on ngspice

def test_extracted_flop_passes_eight_cycles(extracted, tmp_path):
    result = cycles.bench("apt_dfsbp_1", extracted, 0.0186, tmp_path)
    assert result.q == PATTERN
    assert result.step_ps == 10 and result.length_ns == pytest.approx(15.928, abs=1e-3)
    assert result.cpu_seconds > 0


def test_stuck_flop_fails(tmp_path):
    with pytest.raises(BenchError, match="Q at 0.000 V after edge 1 with D 1"):
        cycles.bench("cycles_stuck", STUCK, 0.0186, tmp_path)


def test_command_fails_on_stuck_flop(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cycles.main(["cycles_stuck", "--slew", "0.0186", "--netlist", str(STUCK)]) == 1
    assert "cycles_stuck at 0.0186 ns: Q at 0.000 V" in capsys.readouterr().err


def test_command_fails_on_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cycles.main(["apt_dfsbp_1", "--slew", "0.0186"]) == 1
    assert "build/extracted/apt_dfsbp_1.spice is missing" in capsys.readouterr().err
