"""Minimum pulse widths of the committed libraries against a plain ngspice transient of the extracted cell."""

import pytest

from aptflopgen import liberty, ngspice, timelines
from conftest import ROOT, extracted_netlist

SLEW = 0.0186
LONG = 3.0
PUSH_OUT = 0.10


def ramp(slew):
    return slew / 0.6


def pwl(points, vdd):
    return " ".join(f"{time:.6f}n {level * vdd:g}" for time, level in points)


def edges(start, moves, slew):
    """PWL points of a pin that starts at start and moves to each (50 % time, level) in turn."""
    points, level = [(0.0, start)], start
    for middle, after in moves:
        points += [(middle - ramp(slew) / 2, level), (middle + ramp(slew) / 2, after)]
        level = after
    return points


def moves_of(flop, pulse, value, width):
    """The edges of every input as (50 % time, level), and the 50 % time of the edge that Q follows.

    The forcing pin is released first, Q is clocked to the level it must leave at 1 ns, and D takes value at 2.5 ns,
    long before the pulse at 4 ns.
    """
    clock, data, force = flop.clock, flop.data, flop.force
    start = 4.0
    moves = {clock: [(1.0, 1)], data: [(0.5, 1), (2.5, 0)] if value == 0 else [(2.5, 1)]}
    if flop.force:
        moves[force] = [(0.2, 1)]
    if flop.enable:
        moves[flop.enable] = [(0.2, 1)]
    if pulse == "clock_high":
        moves[clock] += [(2.0, 0), (start, 1), (start + width, 0)]
        return moves, start
    if pulse == "clock_low":
        moves[clock] += [(start, 0), (start + width, 1)]
        return moves, start + width
    # the forcing pin with CLK held at value, and D at the level the pin does not force
    moves[data] = [] if flop.forced == 1 else [(0.5, 1)]
    if value == 0:
        moves[clock] += [(2.0, 0)]
    moves[force] += [(start, 0), (start + width, 1)]
    return moves, start


def deck(cell, netlist, corner, pulse, value, width, slew, loads):
    """One transient, a pair of cells for each load: one given the pulse of width, one a pulse of LONG ns."""
    flop = timelines.FLOPS[cell]
    ports, _ = ngspice.subcircuit(netlist, cell)
    vdd = corner.vdd
    lines = [f"* {cell} {pulse} pulse of {width * 1e3:.1f} ps at {corner.name}, {slew * 1e3:g} ps edges",
             f".lib cornerMOSlv.lib {corner.models}", f".include {netlist.resolve()}", f".temp {corner.temp:g}",
             ".option klu method=gear reltol=1e-4 chgtol=1e-16", "", f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0"]
    measured = {}
    for name, pulse_width in (("w", width), ("l", LONG)):
        moves, measured[name] = moves_of(flop, pulse, value, pulse_width)
        for pin in flop.inputs:
            points = edges(0, moves[pin], slew)
            lines.append(f"V{pin.lower()}_{name} {pin.lower()}_{name} 0 PWL({pwl(points, vdd)})")
    stored = flop.forced if pulse == "force" else value
    edge = "RISE" if stored else "FALL"
    end = measured["l"] + 6.0 + 15.0 * max(loads) * corner.slowness
    for at, load in enumerate(loads):
        for name in ("w", "l"):
            nets = {pin: f"{pin.lower()}_{name}" for pin in flop.inputs}
            nets |= {pin: f"{pin.lower()}_{name}{at}" for pin in flop.outputs}
            nets |= {"VDD": "vdd", "VSS": "vss"}
            lines.append(f"X{name}{at} {' '.join(nets[pin] for pin in ports)} {cell}")
            for pin in flop.outputs:
                lines.append(f"C{pin.lower()}_{name}{at} {nets[pin]} 0 {load * 1e3:g}f")
            trigger = "v(" + nets[flop.force if pulse == "force" else flop.clock] + ")"
            trigger_edge = "FALL" if pulse == "force" else "RISE"
            lines.append(f".meas tran delay_{name}{at} TRIG {trigger} VAL={vdd / 2:g} TD={measured[name] - 0.2:.4f}n "
                         f"{trigger_edge}=1 TARG v({nets[flop.q]}) VAL={vdd / 2:g} TD={measured[name] - 0.2:.4f}n {edge}=1")
            lines.append(f".meas tran final_{name}{at} FIND v({nets[flop.q]}) AT={end:.4f}n")
    lines += ["", f".tran 1p {end + 0.1:.4f}n 0 5p", ".end", ""]
    return "\n".join(lines)


def measure(cell, corner, pulse, value, width, slew, loads, folder):
    """{load: (delay at width, delay at LONG) in ps}; a delay is None where Q ends away from the value stored."""
    netlist = extracted_netlist(cell)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pulse.spice"
    path.write_text(deck(cell, netlist, corner, pulse, value, width, slew, loads))
    try:
        measured = ngspice.run(path).measures
    except ngspice.SimulationError as error:
        pytest.fail(f"Q of {cell} never crosses half the swing after a {pulse} pulse: {error}")
    stored = timelines.FLOPS[cell].forced if pulse == "force" else value
    found = {}
    for at, load in enumerate(loads):
        pair = []
        for name in ("w", "l"):
            right = abs(measured[f"final_{name}{at}"] - stored * corner.vdd) <= 0.05 * corner.vdd
            pair.append(measured[f"delay_{name}{at}"] * 1e12 if right else None)
        found[load] = tuple(pair)
    return found


def width_of(cell, corner, pulse):
    path = ROOT / "lib" / f"aptflop_{corner}.lib"
    flop = timelines.FLOPS[cell]
    pin = flop.force if pulse == "force" else flop.clock
    table = "fall_constraint" if pulse in ("clock_low", "force") else "rise_constraint"
    index, _, values = liberty.kit_table(path, cell, pin, pin, table, "min_pulse_width")
    return values[index.index(SLEW)]


# At tt. The widths that the searches at 1 fF alone gave failed for apt_dfsbp_1's CLK high pulse storing 0 and
# apt_edfrbp_1's RESET_B low pulse with CLK low, both at 23.4 fF, and for apt_edfrbp_1's CLK high pulse storing 0 at
# 108 fF. apt_dfsbp_1's CLK high pulse storing 1 passed with that width and is here for the other stored level.
@pytest.mark.parametrize("cell, pulse, value, load", [
    ("apt_dfsbp_1", "clock_high", 0, 0.0234),
    ("apt_dfsbp_1", "clock_high", 1, 0.0234),
    ("apt_edfrbp_1", "force", 0, 0.0234),
    ("apt_edfrbp_1", "clock_high", 0, 0.108),
])
def test_width_holds_at_a_load(cell, pulse, value, load, tmp_path):
    corner = "tt"
    width = width_of(cell, corner, pulse)
    short, long = measure(cell, timelines.CORNERS[corner], pulse, value, width, SLEW, [load], tmp_path)[load]
    assert long is not None, f"a {LONG} ns pulse leaves Q away from the value"
    assert short is not None, f"a pulse of {width * 1e3:.1f} ps leaves Q away from the value"
    assert short <= (1 + PUSH_OUT) * long, \
        f"delay to Q {short:.1f} ps at {width * 1e3:.1f} ps against {long:.1f} ps at {LONG} ns, {load * 1e3:g} fF"
