"""Eight clock cycles on an extracted flop at tt."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .ngspice import SimulationError

VDD = 1.2
TEMPERATURE = 25
CORNER = "mos_tt"
LOAD = "20f"
STEP_PS = 10
SLEW_SPAN = 0.6

# D edges at the fastest index slew
DATA_EDGE_NS = 0.0186 / SLEW_SPAN

PATTERN = (1, 0, 1, 1, 0, 0, 1, 0)
HIGH_LEVEL = 0.8
LOW_LEVEL = 0.2

# pins held at one level through the bench
HELD = {"SET_B": VDD}
DRIVEN = {"CLK", "D", "VDD", "VSS", "Q", "Q_N"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Clock:
    slew: float

    @property
    def edge(self):
        return self.slew / SLEW_SPAN

    # The slow clock moves CLK to Q later, so the flat phases grow with the edge.
    @property
    def flat(self):
        return 0.9 + self.edge / 4

    @property
    def period(self):
        return 2 * (self.edge + self.flat)

    @property
    def length(self):
        return self.flat + len(PATTERN) * self.period

    def rising(self, cycle):
        return self.flat + cycle * self.period

    def data_change(self, cycle):
        return self.rising(cycle) + 2 * self.edge + 1.5 * self.flat

    def sample(self, cycle):
        return self.rising(cycle) + self.period - self.flat / 4


@dataclass(frozen=True)
class Result:
    length_ns: float
    step_ps: float
    cpu_seconds: float
    q: tuple


def nanoseconds(value):
    return f"{value:.9g}n"


def deck(cell, netlist, slew):
    if not 0 < slew < float("inf"):
        raise BenchError(f"a slew of {slew} ns cannot drive the clock")
    pins, _ = ngspice.subcircuit(netlist, cell)
    missing = sorted({"CLK", "D", "VDD", "VSS", "Q"} - set(pins))
    unknown = sorted(set(pins) - DRIVEN - set(HELD))
    if missing or unknown:
        raise BenchError(f"{cell} cannot go on this bench: "
                         + ", ".join([f"no {pin}" for pin in missing] + [f"unknown pin {pin}" for pin in unknown]))
    clock = Clock(slew)

    lines = [
        f"* {cell} eight clock cycles at tt, clock slew {slew:g} ns",
        f".lib cornerMOSlv.lib {CORNER}",
        f".include {Path(netlist).resolve()}",
        f".temp {TEMPERATURE}",
        "",
        f"Vvdd vdd 0 {VDD}",
        "Vvss vss 0 0",
    ]
    lines += [f"V{pin.lower()} {pin.lower()} 0 {HELD[pin]}" for pin in pins if pin in HELD]

    pulse = (clock.flat, clock.edge, clock.edge, clock.flat, clock.period)
    lines.append(f"Vclk clk 0 PULSE(0 {VDD} {' '.join(nanoseconds(value) for value in pulse)})")
    points = [f"0 {PATTERN[0] * VDD}"]
    for cycle in range(1, len(PATTERN)):
        if PATTERN[cycle] != PATTERN[cycle - 1]:
            start = clock.data_change(cycle - 1)
            points += [f"{nanoseconds(start)} {PATTERN[cycle - 1] * VDD}",
                       f"{nanoseconds(start + DATA_EDGE_NS)} {PATTERN[cycle] * VDD}"]
    lines.append(f"Vd d 0 PWL({' '.join(points)})")

    lines += [
        "",
        f"X1 {' '.join(pin.lower() for pin in pins)} {cell}",
        f"Cq q 0 {LOAD}",
    ]
    if "Q_N" in pins:
        lines.append(f"Cqn q_n 0 {LOAD}")

    outputs = ["q", "q_n"] if "Q_N" in pins else ["q"]
    lines += [
        "",
        f".save v(clk) v(d) {' '.join(f'v({name})' for name in outputs)}",
        f".tran {STEP_PS}p {nanoseconds(clock.length)} 0 {STEP_PS}p",
    ]
    for cycle in range(len(PATTERN)):
        for name in outputs:
            lines.append(f".measure tran {name}{cycle + 1} find v({name}) at={nanoseconds(clock.sample(cycle))}")
    lines += [".end", ""]
    return "\n".join(lines)


def level(volts):
    if volts >= HIGH_LEVEL * VDD:
        return 1
    if volts <= LOW_LEVEL * VDD:
        return 0
    return None


def check(q_volts, q_n_volts=None):
    if len(q_volts) != len(PATTERN) or (q_n_volts is not None and len(q_n_volts) != len(PATTERN)):
        raise BenchError(f"{len(PATTERN)} samples of Q and Q_N are needed")

    faults = []
    for cycle, expected in enumerate(PATTERN):
        if level(q_volts[cycle]) != expected:
            faults.append(f"Q at {q_volts[cycle]:.3f} V after edge {cycle + 1} with D {expected}")
        if q_n_volts is not None and level(q_n_volts[cycle]) != 1 - expected:
            faults.append(f"Q_N at {q_n_volts[cycle]:.3f} V after edge {cycle + 1} with D {expected}")
    if faults:
        raise BenchError(", ".join(faults))
    return tuple(PATTERN)


def bench(cell, netlist, slew, folder, program="ngspice"):
    folder = Path(folder)
    text = deck(cell, netlist, slew)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cycles.spice"
    path.write_text(text)

    run = ngspice.run(path, program)
    count = len(PATTERN)
    q_volts = [run.measures[f"q{cycle + 1}"] for cycle in range(count)]
    q_n_volts = None
    if "q_n1" in run.measures:
        q_n_volts = [run.measures[f"q_n{cycle + 1}"] for cycle in range(count)]
    q = check(q_volts, q_n_volts)
    return Result(Clock(slew).length, STEP_PS, run.cpu_seconds, q)


def table(cell, slew, result):
    head = ("cell", "slew (ns)", "transient (ns)", "step (ps)", "cycles", "CPU (s)")
    row = (cell, f"{slew:g}", f"{result.length_ns:.3f}", f"{result.step_ps:g}",
           f"{len(result.q)} of {len(PATTERN)}", f"{result.cpu_seconds:.2f}")
    sizes = [max(len(heading), len(value)) for heading, value in zip(head, row)]
    return "\n".join("  ".join(f"{word:<{size}}" for word, size in zip(line, sizes)).rstrip()
                     for line in (head, row))


def parser():
    found = argparse.ArgumentParser(prog="python -m aptflopgen cycles",
                                    description="Clock an extracted flop through eight cycles at tt "
                                                "and check Q after each edge.")
    found.add_argument("cell", metavar="CELL", help="an extracted flop with CLK, D and Q")
    found.add_argument("--slew", type=float, required=True, metavar="NS", help="CLK slew from 20 to 80 percent in ns")
    found.add_argument("--netlist", type=Path, metavar="FILE",
                       help="extracted netlist (default build/extracted/CELL.spice)")
    return found


def main(arguments):
    options = parser().parse_args(arguments)

    netlist = options.netlist or Path("build") / "extracted" / f"{options.cell}.spice"
    folder = Path("build") / "cycles" / f"{options.cell}-{options.slew:g}"
    try:
        result = bench(options.cell, netlist, options.slew, folder)
    except (BenchError, SimulationError, OSError) as error:
        print(f"aptflopgen: {options.cell} at {options.slew:g} ns: {error}", file=sys.stderr)
        return 1
    print(table(options.cell, options.slew, result))
    return 0
