"""The clock cycle energies that our Liberty books, against a second simulation of the extracted cell.

Each cell runs four clock cycles in one ngspice transient: Q holds at 0, changes to 1, holds at 1 and changes to 0.
ngspice integrates the VDD current over each cycle itself (.meas INTEG), so neither the characteriser's waves nor
its windows are used. The booked figure is what datasheet.cycle_energies reads from the Liberty by state."""

import re
from pathlib import Path

import pytest

from aptflopgen import datasheet, ngspice
from aptflopgen.datasheet import Library

from conftest import ROOT, extracted_netlist

VDD = 1.2
# the characteriser's quiet input edges are 50 ps, so the bench's are too, and the output arcs are read there
SLEW = 0.05
LOAD_FF = 20.0
RAMP = SLEW / 0.6
PERIOD = 4.0
# a cycle starts 1 ns after a rise of the clock; D moves 0.2 ns in, the clock falls at 1 ns and rises at 3 ns
FIRST = 2.0
KIT_FLOP = "sg13g2_dfrbp_1"

# Booked against simulated, for the four cells of the libraries characterised at 91f3fc1: holds within 0.9 % and
# changes within 0.4 %. The clock's quiet rise added again, the double count of a library with one clock group, is
# 15.6 to 18.5 % of a changing cycle, so 5 % tells the two apart; a swapped edge or a missing event is larger still.
AGREEMENT = 0.05


def characterised():
    """(cell, library) of every cell of the typical library and of the committed kit library."""
    cells = []
    for library in (ROOT / "lib" / "kitref_tt.lib", ROOT / "lib" / "aptflop_tt.lib"):
        cells += [(name, library) for name in re.findall(r"^\s*cell \((\w+)\)", library.read_text(), re.M)]
    return cells


def pwl(edges, start):
    """PWL text of a pin that starts at start and takes each (time, level) as a ramp centred there."""
    points, level = [(0.0, start)], start
    for time, new in edges:
        points += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
        level = new
    return " ".join(f"{time:.6g}n {value * VDD:g}" for time, value in points)


def cycles(role):
    """(edges of each input, [(window start, window end, output that rises or None)]) of four cycles."""
    clock, data = role.clock, role.data[0]
    clock_edges = [(1.0, 1)]
    data_edges = []
    windows = []
    level = 0
    for number, changes in enumerate((False, True, False, True)):
        start = FIRST + number * PERIOD
        if changes:
            level = 1 - level
            data_edges.append((start + 0.2, level))
        clock_edges += [(start + 1.0, 0), (start + 3.0, 1)]
        rises = None
        if changes:
            rises = role.q if level else role.q_n
        windows.append((start, start + PERIOD, rises))
    return {clock: clock_edges, data: data_edges}, windows


def bench(cell, netlist, role):
    ports, _ = ngspice.subcircuit(netlist, cell)
    edges, windows = cycles(role)
    levels = datasheet.steady(role, 0)
    lines = [f"* {cell} supply energy of four clock cycles at tt, {SLEW * 1e3:g} ps edges, {LOAD_FF:g} fF on each output",
             ".lib cornerMOSlv.lib mos_tt", f".include {Path(netlist).resolve()}", ".temp 25", "",
             f"Vvdd vdd 0 {VDD}", "Vvss vss 0 0"]
    for pin in role.inputs:
        if pin in edges:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 PWL({pwl(edges[pin], levels[pin])})")
        else:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 {levels[pin] * VDD:g}")
    lines.append(f"X1 {' '.join(pin.lower() for pin in ports)} {cell}")
    lines += [f"C{pin.lower()} {pin.lower()} 0 {LOAD_FF:g}f" for pin in role.outputs]
    lines += ["", f".tran 1p {windows[-1][1] + 0.2:g}n 0 1p"]
    for number, (begin, end, _) in enumerate(windows):
        lines.append(f".meas tran charge{number} INTEG i(vvdd) FROM={begin:g}n TO={end:g}n")
        lines.append(f".meas tran q{number} FIND v({role.q.lower()}) AT={end - 0.05:g}n")
    lines += [".end", ""]
    return "\n".join(lines), windows


def simulated(cell, netlist, role, folder):
    """(energy of a cycle in which Q holds, of one in which it changes) in pJ, each the mean of two, less the
    load's CV2 on the output that rises."""
    text, windows = bench(cell, netlist, role)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cycles.spice"
    deck.write_text(text)
    measured = ngspice.run(deck).measures
    energies = []
    for number, (_, _, rises) in enumerate(windows):
        expected = (0, 1, 1, 0)[number]
        if abs(measured[f"q{number}"] - expected * VDD) > 0.05 * VDD:
            pytest.fail(f"{cell}: Q is {measured[f'q{number}']:.3f} V at the end of cycle {number}, not {expected}")
        # ngspice counts the source's current from + to - inside it, so the delivered charge is its negative
        energy = -measured[f"charge{number}"] * VDD * 1e12
        if rises:
            energy -= LOAD_FF * 1e-3 * VDD ** 2
        energies.append(energy)
    return (energies[0] + energies[2]) / 2, (energies[1] + energies[3]) / 2


@pytest.mark.parametrize("cell, path", characterised(), ids=lambda value: getattr(value, "name", value))
def test_cycle_energy_against_a_second_simulation(cell, path):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    library = Library(path, cell)
    role = datasheet.roles(library)
    netlist = extracted_netlist(cell)
    holds, changes = simulated(cell, netlist, role, ROOT / "build" / "energy_check" / cell)
    booked_holds, booked_changes = datasheet.cycle_energies(library, role, SLEW, LOAD_FF * 1e-3)
    assert booked_holds == pytest.approx(holds, rel=AGREEMENT), f"{cell}: a cycle in which Q holds"
    assert booked_changes == pytest.approx(changes, rel=AGREEMENT), f"{cell}: a cycle in which Q changes"

    # the clock's quiet rise added again, as a library with one clock group books it, is told apart
    quiet = datasheet.steady(role, 1, **{role.clock: 0, role.data[0]: 1})
    again = library.energy(role.clock, None, "rise_power", state=quiet)
    assert abs(booked_changes + again - changes) > AGREEMENT * changes, f"{cell}: the double count is within the bound"


# the bench and the reading

class Role:
    clock, data, q, q_n = "CLK", ("D",), "Q", "Q_N"


def test_cycles_move_d_while_the_clock_is_high():
    edges, windows = cycles(Role)
    assert [rises for _, _, rises in windows] == [None, "Q", None, "Q_N"]
    clock = edges["CLK"]
    for time, level in edges["D"]:
        before = [clock_level for clock_time, clock_level in clock if clock_time < time]
        assert before[-1] == 1
        # the clock falls and rises again within the same cycle
        start = next(begin for begin, end, _ in windows if begin <= time < end)
        assert [(at - start, value) for at, value in clock if start <= at < start + PERIOD] == [(1.0, 0), (3.0, 1)]


def test_a_garbled_clock_table_fails(tmp_path):
    text = (ROOT / "lib" / "kitref_tt.lib").read_text()
    marker = 'when : "D&RESET_B&!Q";'
    at = text.index(marker)
    fall = text.index("fall_power (scalar)", at)
    value = text.index('"', text.index("values", fall))
    garbled = text[:value] + '"0.02x57' + text[value + 2:]
    path = tmp_path / "garbled_tt.lib"
    path.write_text(garbled)
    library = Library(path, KIT_FLOP)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cycle_energies(library, datasheet.roles(library), SLEW, LOAD_FF * 1e-3)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        Library(tmp_path / "absent_tt.lib", KIT_FLOP)
