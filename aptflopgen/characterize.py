"""Characterisation of an extracted flop with ngspice: delay tables, constraints, capacitance, leakage and energy."""

import json
import os
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice, waves
from .ngspice import SimulationError
from .tables import constraint_groups, constraint_point, pulse_groups, pulse_point
from .timelines import (CONSTRAINT_SLEWS, CORNERS, FLOPS, FORCE_STATES, GAP, LOADS, QUICK, SETTLED, SLEWS,
                        CharacterisationError, Corner, Flop, Timeline, delay_timeline, loads_of, settle)
from .waves import WaveError, ramp

PROGRESS_RUNS = 10


# Delay transients

def edge_figures(found, event, pin, level, vdd):
    """(delay, slew) of an output's edge after an input event, in ns."""
    rising = level == 1
    begin = event.middle - 1.0
    middle = found.crossing(pin, 0.5, rising, begin, event.end, vdd)
    if middle is None:
        raise CharacterisationError(f"{pin} never crosses half the swing after {event.name}")
    low = found.crossing(pin, waves.SLEW_LOW if rising else waves.SLEW_HIGH, rising, begin, event.end, vdd)
    high = found.crossing(pin, waves.SLEW_HIGH if rising else waves.SLEW_LOW, rising, begin, event.end, vdd)
    if low is None or high is None:
        raise CharacterisationError(f"{pin} does not reach its slew thresholds after {event.name}")
    return middle - event.middle, high - low


def check_levels(found, line, vdd, name):
    for time, levels in line.expected:
        for pin, level in levels.items():
            volts = found.value(pin, min(time, found.time[-1]))
            if abs(volts - level * vdd) > SETTLED * vdd:
                raise CharacterisationError(f"{name}: {pin} at {volts:.3f} V at {time:.3f} ns, expected {level}")


def supply_energy(found, corner, begin, end):
    """Energy in pJ that VDD delivers over [begin, end]."""
    return corner.vdd * found.charge("vvdd", begin, end)


@dataclass
class Job:
    cell: str
    netlist: Path
    ports: list
    corner: Corner
    folder: Path
    flop: Flop
    program: str = "ngspice"
    lock: threading.Lock = field(default_factory=threading.Lock)
    counts: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    sessions: dict = field(default_factory=dict)
    # (kind, edge): {table point: loads its search judged}
    judged: dict = field(default_factory=dict)
    progress: object = None     # called as progress(ngspice runs, transients) every PROGRESS_RUNS runs

    def transients(self, kind, name, runs, extra=0.5, coarse=False, inner=(), accuracy=None):
        """Waves of each (timeline, loads) in one ngspice session."""
        step, options = accuracy or (waves.COARSE if coarse else waves.FINE)
        lengths = [line.now + extra for line, _ in runs]
        steps = [step if accuracy or coarse else step + waves.FINE_STEP_PER_PF * max(loads.values(), default=0)
                 for _, loads in runs]
        text, columns = waves.deck(f"{self.cell} {kind} {name} at {self.corner.name}", self.corner, self.netlist,
                                   self.cell, self.ports, [(line.stimulus, loads, length, step) for (line, loads), length, step
                                                           in zip(runs, lengths, steps)], options, inner)
        found, seconds = waves.simulate(self.folder / kind / name, text, columns, self.program, len(runs))
        with self.lock:
            self.counts[kind] = self.counts.get(kind, 0) + len(runs)
            self.seconds[kind] = self.seconds.get(kind, 0.0) + seconds
            self.sessions[kind] = self.sessions.get(kind, 0) + 1
            runs_done = sum(self.sessions.values())
            if self.progress and runs_done % PROGRESS_RUNS == 0:
                self.progress(runs_done, sum(self.counts.values()))
        for waves_of_run, length in zip(found, lengths):
            if waves_of_run.time[-1] < length * 0.999:
                raise SimulationError(f"{kind} {name} stopped at {waves_of_run.time[-1]:.3f} ns of {length:.3f} ns")
        return found

    def transient(self, kind, name, line, loads, extra=0.5, coarse=False, inner=(), accuracy=None):
        return self.transients(kind, name, [(line, loads)], extra, coarse, inner, accuracy)[0]


def delay_figures(found, line, corner, slew, load):
    check_levels(found, line, corner.vdd, f"delay point {slew} ns {load} pF")
    figures = {}
    for event in line.events:
        entry = {}
        for pin, level in event.outputs.items():
            entry[pin] = edge_figures(found, event, pin, level, corner.vdd)
        begin = event.middle - ramp(slew) / 2 - 0.05
        energy = supply_energy(found, corner, begin, event.end)
        # the load's own CV2 on the output that rises
        energy -= sum(load * corner.vdd ** 2 for level in event.outputs.values() if level == 1)
        entry["energy"] = energy
        figures[event.name] = entry
    return figures


def delay_points(job, slew_at, loads_at, states=None, accuracy=None):
    """{load index: figures} at one slew, every load in one ngspice session."""
    corner, flop = job.corner, job.flop
    slew = SLEWS[slew_at]
    lines = [delay_timeline(flop, corner, slew, LOADS[at], states) for at in loads_at]
    runs = [(line, loads_of(flop, LOADS[at])) for line, at in zip(lines, loads_at)]
    name = f"s{slew_at}l" + "-".join(str(at) for at in loads_at)
    found = job.transients("delay", name, runs, accuracy=accuracy)
    return {at: delay_figures(each, line, corner, slew, LOADS[at]) for at, line, each in zip(loads_at, lines, found)}


def delay_point(job, slew_at, load_at, states=None, accuracy=None):
    return delay_points(job, slew_at, [load_at], states, accuracy)[load_at]


def slowest(states, pin):
    """The state whose delay on pin is the greatest."""
    if not states:
        raise CharacterisationError("no state to choose from")
    return max(states, key=lambda name: states[name][pin][0])


# Quiet edges: pin capacitance, and the energy of each input edge from every state it can start in.
# An input's energy is booked by state, as the kit books its flops: a Liberty `when` names the levels
# of the other inputs and of Q before the edge. An edge that moves Q is booked 0 on the input pin,
# because the output arcs carry the whole event.

def walk_states(flop):
    """Every steady state, as the levels of flop.inputs and then Q; Q is the forced level while forced."""
    states = []
    for number in range(2 ** len(flop.inputs)):
        levels = tuple((number >> (len(flop.inputs) - 1 - at)) & 1 for at in range(len(flop.inputs)))
        for q in (0, 1):
            if flop.force and levels[flop.inputs.index(flop.force)] == 0 and q != flop.forced:
                continue
            states.append(levels + (q,))
    return states


def toggled(flop, state, pin):
    """(the state after pin's edge, whether Q moved)."""
    levels = dict(zip(flop.inputs, state[:-1]))
    q = state[-1]
    levels[pin] = 1 - levels[pin]
    after = q
    if flop.force and levels[flop.force] == 0:
        after = flop.forced
    elif pin == flop.clock and levels[pin] == 1:
        enabled = levels[flop.enable] if flop.enable else 1
        after = levels[flop.data] if enabled else q
    return tuple(levels[name] for name in flop.inputs) + (after,), after != q


def others(flop, state, pin):
    """The levels a `when` of pin's energy names: the other inputs, and Q unless a forcing pin holds it."""
    levels = dict(zip(flop.inputs, state[:-1]))
    names = [(name, levels[name]) for name in flop.inputs if name != pin]
    if not (flop.force and pin != flop.force and levels[flop.force] == 0):
        names.append((flop.q, state[-1]))
    return tuple(names)


def state_walk(flop, start):
    """Edges [(state, pin)] from start that take every input's edge from every steady state at least once,
    the shortest way round each time no edge is left from where the walk stands."""
    states = walk_states(flop)
    if start not in states:
        raise CharacterisationError(f"the walk starts in {start}, which is no steady state")
    left = {(state, pin) for state in states for pin in flop.inputs}
    walk, here = [], start
    while left:
        pins = [pin for pin in flop.inputs if (here, pin) in left]
        if pins:
            path = [pins[0]]
        else:
            path = nearest(flop, here, {state for state, _ in left})
        for pin in path:
            walk.append((here, pin))
            left.discard((here, pin))
            here, _ = toggled(flop, here, pin)
    return walk


def nearest(flop, here, wanted):
    """The fewest edges from here to a state in wanted."""
    seen, frontier = {here: []}, [here]
    while frontier:
        following = []
        for state in frontier:
            for pin in flop.inputs:
                after, _ = toggled(flop, state, pin)
                if after not in seen:
                    seen[after] = seen[state] + [pin]
                    if after in wanted:
                        return seen[after]
                    following.append(after)
        frontier = following
    raise CharacterisationError(f"no edge leads from {here} to a state with an edge left")


def quiet_timeline(flop, corner):
    """The walk as one transient: [(pin, level, state before, Q moved, middle, end of its window)]."""
    line = Timeline(flop, corner, LOADS[0])
    start = tuple(line.level(pin) for pin in flop.inputs)
    if flop.force:
        state = start + (flop.forced,)
    else:
        line.clock_in(0)
        state = tuple(line.level(pin) for pin in flop.inputs) + (0,)
    rest = max(GAP, settle(corner, 0.0))
    marks = []
    for before, pin in state_walk(flop, state):
        after, moved = toggled(flop, before, pin)
        level = after[flop.inputs.index(pin)]
        middle = line.move(pin, level, switches=moved)
        if not moved:
            line.now = max(line.now, middle + ramp(QUICK) / 2 + rest)
        line.expect(line.now - 0.01, line.output_levels(after[-1]))
        marks.append((pin, level, before, moved, middle, line.now - 0.02))
    line.now += GAP
    return line, marks


def quiet_figures(job):
    """({(pin, level): [input charge over swing]}, {(pin, others, level): [energy]}) of every edge that
    leaves Q; an edge that moves Q has an empty list."""
    corner, flop = job.corner, job.flop
    line, marks = quiet_timeline(flop, corner)
    found = job.transient("quiet", "edges", line, loads_of(flop, LOADS[0]))
    check_levels(found, line, corner.vdd, "quiet edges")

    charges, energies = {}, {}
    for pin, level, before, moved, middle, end in marks:
        key = (pin, others(flop, before, pin), level)
        energies.setdefault(key, [])
        if moved:
            continue
        begin = middle - ramp(QUICK) / 2 - 0.02
        for output in flop.outputs:
            low, high = found.span(output, begin, end)
            if high - low >= SETTLED * corner.vdd:
                raise CharacterisationError(f"{output} moved by {high - low:.3f} V after the {pin} edge "
                                            f"at {middle:.3f} ns, which leaves it")
        charges.setdefault((pin, level), []).append(abs(found.charge(f"v{pin.lower()}", begin, end)) / corner.vdd)
        energies[key].append(supply_energy(found, corner, begin, end))
    return charges, energies


# Leakage in every state

def leakage_states(flop):
    states = []
    clock, data, enable = flop.clock, flop.data, flop.enable
    enables = (0, 1) if enable else (None,)
    if flop.force:
        for clock_level in (0, 1):
            for data_level in (0, 1):
                for enable_level in enables:
                    state = {clock: clock_level, data: data_level, flop.force: 0, "q": flop.forced}
                    if enable:
                        state[enable] = enable_level
                    states.append(state)
    for clock_level in (0, 1):
        for data_level in (0, 1):
            for enable_level in enables:
                for q in (0, 1):
                    state = {clock: clock_level, data: data_level, "q": q}
                    if enable:
                        state[enable] = enable_level
                    if flop.force:
                        state[flop.force] = 1
                    states.append(state)
    return states


def leakage_timeline(flop, corner, states, hold=2.0):
    line = Timeline(flop, corner, LOADS[0])
    moments = []
    for state in states:
        force = flop.force
        if force and state[force] == 0:
            line.move(force, 0, switches=True)
            line.move(flop.clock, state[flop.clock])
            line.move(flop.data, state[flop.data])
        else:
            if force:
                line.move(force, 1)
            line.clock_in(state["q"])
            if state[flop.clock] == 0:
                line.move(flop.clock, 0)
            line.move(flop.data, state[flop.data])
        if flop.enable:
            line.move(flop.enable, state[flop.enable])
        line.now += hold
        moments.append(line.now)
        line.expect(line.now, line.output_levels(state["q"]))
    return line, moments


def leakage_deck(job, states, starts):
    """Every state as its own copy of the cell at its DC operating point, each copy held near its state."""
    corner, flop = job.corner, job.flop
    lines = [
        f"* {job.cell} leakage states at {corner.name}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {Path(job.netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".option klu gmin=1e-15 abstol=1e-15",
        "",
    ]
    prints = []
    for at, (state, start) in enumerate(zip(states, starts)):
        nodes, terms = [], []
        for pin in job.ports:
            node = f"{pin.lower()}_{at}"
            nodes.append(node)
            if pin == "VDD":
                lines.append(f"V{node} {node} 0 {corner.vdd:g}")
                terms.append(f"{corner.vdd:g}*i(v{node})")
            elif pin == "VSS":
                lines.append(f"V{node} {node} 0 0")
            elif pin in flop.inputs:
                lines.append(f"V{node} {node} 0 {state[pin] * corner.vdd:g}")
                if state[pin]:
                    terms.append(f"{corner.vdd:g}*i(v{node})")
            else:
                lines.append(f"C{node} {node} 0 {LOADS[0]:g}p")
        lines.append(f"X{at} {' '.join(nodes)} {job.cell}")
        lines.append(".nodeset " + " ".join(f"v(x{at}.{net})={volts:.6g}" for net, volts in start.items()))
        prints += [f"let leak{at} = -({' + '.join(terms)})", f"print leak{at}", f"print v({flop.q.lower()}_{at})"]
    lines += ["", ".control", "op", *prints, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def when(flop, state):
    words = []
    for pin in flop.inputs:
        words.append(("" if state[pin] else "!") + pin)
    words.append(("" if state["q"] else "!") + flop.q)
    if flop.q_n:
        words.append(("!" if state["q"] else "") + flop.q_n)
    return "&".join(words)


def leakage_figures(job):
    corner, flop = job.corner, job.flop
    states = leakage_states(flop)
    line, moments = leakage_timeline(flop, corner, states)
    inner = waves.inner_nodes(job.netlist, job.cell)
    found = job.transient("leakage", "states", line, loads_of(flop, LOADS[0]), coarse=True, inner=inner)
    check_levels(found, line, corner.vdd, "leakage")
    starts = [{net: found.value(f"x1.{net}", moment) for net in inner} for moment in moments]

    folder = job.folder / "leakage" / "op"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "op.spice"
    deck.write_text(leakage_deck(job, states, starts))
    run = ngspice.run(deck, job.program)
    # an operating point, so a run but no transient
    with job.lock:
        job.sessions["leakage"] = job.sessions.get("leakage", 0) + 1
        job.seconds["leakage"] = job.seconds.get("leakage", 0.0) + run.cpu_seconds
    names = [f"leak{at}" for at in range(len(states))] + [f"v({flop.q.lower()}_{at})" for at in range(len(states))]
    values = ngspice.measures(run.log.read_text(), names)

    figures = []
    for at, state in enumerate(states):
        q = values[f"v({flop.q.lower()}_{at})"]
        if abs(q - state["q"] * corner.vdd) > SETTLED * corner.vdd:
            raise CharacterisationError(f"the operating point loses state {when(flop, state)} (Q at {q:.3f} V)")
        watts = values[f"leak{at}"]
        if watts <= 0:
            raise CharacterisationError(f"state {when(flop, state)} draws {watts:.3g} W")
        figures.append({"when": when(flop, state), "value": watts * 1e12})
    return figures


# The whole cell

def table(values, rows, columns):
    return [[values[row, column] for column in range(columns)] for row in range(rows)]


def characterise(job, workers):
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        return assemble(job, pool)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def assemble(job, pool):
    flop = job.flop
    rows, columns = len(SLEWS), len(LOADS)
    states = FORCE_STATES

    # first wave: the delay corners in every force state, the first constraint and pulse points
    ends = (0, columns - 1)
    first = {slew_at: pool.submit(delay_points, job, slew_at, ends) for slew_at in (0, rows - 1)}
    quiet = pool.submit(quiet_figures, job)
    leakage = pool.submit(leakage_figures, job)
    kinds = [key for group in constraint_groups(flop).values() for key in group]
    tables = {key: {} for key in kinds}
    pulses = pulse_groups(flop)
    widths = {key: {} for group in pulses.values() for key in group}
    # the loads each search was judged at, which seed the next points' searches
    judged = job.judged
    judged.update({key: {} for key in [*tables, *widths]})

    def constraint_wave(diagonal):
        futures = {}
        for row in range(len(CONSTRAINT_SLEWS)):
            column = diagonal - row
            if 0 <= column < len(CONSTRAINT_SLEWS):
                futures[row, column] = pool.submit(constraint_point, job, kinds, tables, judged, row, column)
        return futures

    def collect(futures):
        for (row, column), future in futures.items():
            for key, (value, loads) in future.result().items():
                tables[key][row, column] = value
                judged[key][row, column] = loads

    def collect_pulses(futures):
        for (group, at), future in futures.items():
            for key, (value, loads) in future.result().items():
                widths[key][at] = value
                judged[key][at] = loads

    pulse_futures = {(group, 0): pool.submit(pulse_point, job, group_kinds, widths, judged, 0)
                     for group, group_kinds in pulses.items()}
    wave = constraint_wave(0)
    corner_figures = {(slew_at, load_at): figures for slew_at, future in first.items()
                      for load_at, figures in future.result().items()}

    # the force states that are slowest at any corner of the grid
    chosen = None
    if flop.force:
        slowest_states = {slowest({name: figures[name] for name in states}, pin)
                          for figures in corner_figures.values() for pin in flop.outputs}
        chosen = tuple(name for name in states if name in slowest_states)
    delays = {}
    for slew_at in range(rows):
        rest = [load_at for load_at in range(columns) if (slew_at, load_at) not in corner_figures]
        delays[slew_at] = pool.submit(delay_points, job, slew_at, rest, chosen)

    for diagonal in range(1, 2 * len(CONSTRAINT_SLEWS) - 1):
        collect(wave)
        collect_pulses(pulse_futures)
        pulse_futures = {(group, diagonal): pool.submit(pulse_point, job, group_kinds, widths, judged, diagonal)
                         for group, group_kinds in pulses.items() if diagonal < len(CONSTRAINT_SLEWS)}
        wave = constraint_wave(diagonal)
    collect(wave)
    collect_pulses(pulse_futures)

    figures = dict(corner_figures)
    for slew_at, future in delays.items():
        figures.update({(slew_at, load_at): found for load_at, found in future.result().items()})
    charges, energies = quiet.result()
    return result(job, figures, chosen, tables, widths, charges, energies, leakage.result())


def area(cell):
    """Cell area in um2 from its LEF, ours or the kit's."""
    from . import rules

    own = Path(__file__).resolve().parents[1] / "lef" / f"{cell}.lef"
    text = own.read_text() if own.is_file() else rules.kit_file(rules.CELL_LEF).read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\b.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise CharacterisationError(f"no LEF SIZE of {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def mean(values):
    if not values:
        raise CharacterisationError("no value to average")
    return float(sum(values) / len(values))


def input_power(flop, pin, energies):
    """One internal_power entry of pin for each level of the others, in the order the walk met them.
    A side the walk never took (a state the forcing pin rules out) or that moves Q is 0."""
    groups = []
    for (name, levels, _) in energies:
        if name == pin and levels not in groups:
            groups.append(levels)
    if not groups:
        raise CharacterisationError(f"no quiet edge of {pin}")
    entries = []
    for levels in groups:
        entry = {"pin": pin, "when": "&".join(("" if level else "!") + name for name, level in levels)}
        for level, kind in ((1, "rise_power"), (0, "fall_power")):
            values = energies.get((pin, levels, level))
            entry[kind] = mean(values) if values else 0.0
        entries.append(entry)
    return entries


def result(job, figures, chosen, tables, widths, charges, energies, leakage):
    corner, flop = job.corner, job.flop
    rows, columns, count = len(SLEWS), len(LOADS), len(CONSTRAINT_SLEWS)
    grid = list(np.ndindex(rows, columns))
    share = len(flop.outputs)

    def delay_table(event, pin, part):
        values = {point: figures[point][event][pin][part] for point in grid}
        return table(values, rows, columns)

    def energy_table(events):
        values = {point: mean([figures[point][event]["energy"] for event in events if event in figures[point]]) / share
                  for point in grid}
        return table(values, rows, columns)

    def force_table(pin, part):
        values = {}
        for point in grid:
            states = {name: figures[point][name] for name in FORCE_STATES if name in figures[point]}
            values[point] = states[slowest(states, pin)][pin][part]
        return table(values, rows, columns)

    delays, power = [], []
    q, q_n, clock, force = flop.q, flop.q_n, flop.clock, flop.force
    rising = {q: "clock1", q_n: "clock0"}
    falling = {q: "clock0", q_n: "clock1"}
    for pin in flop.outputs:
        delays.append({"pin": pin, "related": clock, "timing_type": "rising_edge", "timing_sense": "non_unate",
                       "cell_rise": delay_table(rising[pin], pin, 0), "rise_transition": delay_table(rising[pin], pin, 1),
                       "cell_fall": delay_table(falling[pin], pin, 0), "fall_transition": delay_table(falling[pin], pin, 1)})
        power.append({"pin": pin, "related": clock, "rise_power": energy_table([rising[pin]]),
                      "fall_power": energy_table([falling[pin]])})
    if force:
        for pin in flop.outputs:
            level = flop.forced if pin == q else 1 - flop.forced
            edge = "rise" if level else "fall"
            kind = ("preset" if level else "clear")
            sense = "positive_unate" if level == 0 else "negative_unate"
            delays.append({"pin": pin, "related": force, "timing_type": kind, "timing_sense": sense,
                           f"cell_{edge}": force_table(pin, 0), f"{edge}_transition": force_table(pin, 1)})
            power.append({"pin": pin, "related": force, f"{edge}_power": energy_table(FORCE_STATES)})

    constraints = [
        {"pin": flop.data, "related": clock, "timing_type": "setup_rising",
         "rise_constraint": table(tables["setup", 1], count, count), "fall_constraint": table(tables["setup", 0], count, count)},
        {"pin": flop.data, "related": clock, "timing_type": "hold_rising",
         "rise_constraint": table(tables["hold", 1], count, count), "fall_constraint": table(tables["hold", 0], count, count)},
    ]
    if flop.enable:
        def worse(kind, edge):
            """The greater constraint of the two levels of D at each point."""
            return [[max(tables[f"{kind}_{value}", edge][row, column] for value in (0, 1)) for column in range(count)]
                    for row in range(count)]

        for kind in ("setup", "hold"):
            constraints.append({"pin": flop.enable, "related": clock, "timing_type": f"{kind}_rising",
                                "rise_constraint": worse(f"enable_{kind}", 1),
                                "fall_constraint": worse(f"enable_{kind}", 0)})

    def wider(edge):
        """The wider pulse of the two levels stored."""
        return [max(widths["pulse_clock_1", edge][at], widths["pulse_clock_0", edge][at]) for at in range(count)]

    pulse_widths = [{"pin": clock, "rise_constraint": wider(1), "fall_constraint": wider(0)}]
    if force:
        # active low, so released by a rising edge
        release = "rise"
        constraints += [
            {"pin": force, "related": clock, "timing_type": "recovery_rising",
             f"{release}_constraint": table(tables["recovery", 1], count, count)},
            {"pin": force, "related": clock, "timing_type": "removal_rising",
             f"{release}_constraint": table(tables["removal", 1], count, count)},
        ]
        pulse_widths.append({"pin": force, "fall_constraint": [max(widths["pulse_force_0", 0][at], widths["pulse_force_1", 0][at])
                                                                for at in range(count)]})

    pins = {}
    for pin in job.ports:
        if pin in flop.inputs:
            rise, fall = mean(charges[pin, 1]), mean(charges[pin, 0])
            pins[pin] = {"direction": "input", "capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
            if pin == clock:
                pins[pin]["clock"] = True
            power += input_power(flop, pin, energies)
        elif pin in flop.outputs:
            pins[pin] = {"direction": "output", "function": "IQ" if pin == q else "IQN",
                         "max_capacitance": LOADS[-1], "min_capacitance": LOADS[0]}

    if flop.enable:
        pins[flop.data]["nextstate_type"] = "data"
    next_state = f"({flop.data}&{flop.enable}) | (IQ&!{flop.enable})" if flop.enable else flop.data
    ff = {"state": "IQ", "state_n": "IQN", "clocked_on": clock, "next_state": next_state,
          "clear": f"!{force}" if force and flop.forced == 0 else None,
          "preset": f"!{force}" if force and flop.forced == 1 else None}
    return {
        "cell": job.cell,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "area": area(job.cell),
        "index": {"slew": list(SLEWS), "load": list(LOADS), "constraint": list(CONSTRAINT_SLEWS)},
        "ff": ff,
        "pins": pins,
        "leakage": leakage,
        "cell_leakage": mean([entry["value"] for entry in leakage]),
        "delays": delays,
        "constraints": constraints,
        "pulse_widths": pulse_widths,
        "power": power,
        "force_states": list(chosen) if chosen else None,
    }


# the kit's Liberty of each corner, for comparison
KIT_LIBERTY = {
    "tt": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
COMPARED_AT = (0.0966, 0.0234)


def kit_comparison(found, corner):
    """CLK to Q of our table beside the kit's Liberty at one point, for a kit cell."""
    from . import liberty, rules

    if corner not in KIT_LIBERTY:
        raise CharacterisationError(f"no kit Liberty of corner {corner}")
    path = rules.kit_file(KIT_LIBERTY[corner])
    slew, load = COMPARED_AT
    flop = FLOPS[found["cell"]]
    entry = next(delay for delay in found["delays"] if delay["pin"] == flop.q and delay["related"] == flop.clock)
    lines = [f"CLK to Q at {slew:g} ns and {load:g} pF, ours against the kit's Liberty:"]
    for table in ("cell_rise", "cell_fall"):
        ours = liberty.at(found["index"]["slew"], found["index"]["load"], entry[table], slew, load)
        kit = liberty.at(*liberty.kit_table(path, found["cell"], flop.q, flop.clock, table), slew, load)
        lines.append(f"  {table:<9} {ours * 1e3:7.1f} ps  kit {kit * 1e3:7.1f} ps  ({100 * (ours / kit - 1):+.1f} %)")
    return "\n".join(lines)


def workers():
    return len(os.sched_getaffinity(0))


def run_cell(cell, corner, netlist, folder, width, program="ngspice", progress=None):
    if cell not in FLOPS:
        raise CharacterisationError(f"no description of {cell} for the characteriser")
    ports, _ = ngspice.subcircuit(netlist, cell)
    job = Job(cell, Path(netlist), ports, CORNERS[corner], Path(folder), FLOPS[cell], program, progress=progress)
    if Path(folder).is_dir():
        shutil.rmtree(folder)
    found = characterise(job, width)
    return job, found


def summary(job, seconds):
    lines = [f"{job.cell} at {job.corner.name}: {sum(job.counts.values())} transients in "
             f"{sum(job.sessions.values())} ngspice runs, {sum(job.seconds.values()):.1f} CPU s, {seconds:.1f} s wall"]
    for kind in sorted(job.counts):
        lines.append(f"  {kind:<10} {job.counts[kind]:>4} transients {job.sessions[kind]:>4} runs "
                     f"{job.seconds[kind]:7.1f} CPU s")
    for (kind, edge), points in sorted(job.judged.items()):
        for point, loads in sorted(points.items(), key=lambda item: str(item[0])):
            if len(loads) > 1:
                slews = "/".join(f"{CONSTRAINT_SLEWS[at]:g}" for at in (point if isinstance(point, tuple) else (point,)))
                lines.append(f"  {kind} edge {edge} at {slews} ns judged at {', '.join(f'{load * 1e3:g}' for load in loads)} fF")
    return "\n".join(lines)


def parser():
    import argparse

    from . import cli

    found = argparse.ArgumentParser(prog="python -m aptflopgen characterize",
                                    description="Characterise extracted cells at one corner into JSON and Liberty.")
    found.add_argument("cells", nargs="+", metavar="CELL", help="a cell of characterize.FLOPS, ours or the kit's")
    found.add_argument("--corner", choices=sorted(CORNERS), required=True, help="process corner of the models")
    found.add_argument("--extracted", type=Path, default=Path("build/extracted"), metavar="DIR",
                       help="folder of the CELL.spice netlists that signoff extract writes (default build/extracted)")
    found.add_argument("--out", type=Path, default=Path("build/characterize"), metavar="DIR",
                       help="folder for CORNER/CELL.json and the decks (default build/characterize)")
    found.add_argument("--lib", type=Path, metavar="FILE", help="Liberty file to write")
    found.add_argument("--library", metavar="NAME", help="library name (default: the file's stem)")
    found.add_argument("--written-by", metavar="COMMAND",
                       help="the command that writes the library, for its first line")
    found.add_argument("--jobs", type=cli.positive, default=workers(), metavar="N",
                       help="ngspice runs at once (default one a core)")
    return found


def main(arguments):
    import sys
    import time

    from . import liberty

    options = parser().parse_args(arguments)

    # every netlist before the first transient, so that a missing one costs no run
    for cell in options.cells:
        try:
            if cell not in FLOPS:
                raise CharacterisationError(f"no description of {cell} for the characteriser")
            ngspice.subcircuit(options.extracted / f"{cell}.spice", cell)
        except (CharacterisationError, SimulationError, OSError) as error:
            print(f"aptflopgen: {cell} at {options.corner}: {error}", file=sys.stderr)
            return 1

    results = []
    for cell in options.cells:
        started = time.monotonic()

        def show(runs, transients, cell=cell):
            print(f"{cell} at {options.corner}: {runs} ngspice runs, {transients} transients",
                  file=sys.stderr, flush=True)

        try:
            job, found = run_cell(cell, options.corner, options.extracted / f"{cell}.spice",
                                  options.out / options.corner / cell, options.jobs, progress=show)
        except (CharacterisationError, SimulationError, WaveError, OSError) as error:
            print(f"aptflopgen: {cell} at {options.corner}: {error}", file=sys.stderr)
            return 1
        print(summary(job, time.monotonic() - started))
        path = options.out / options.corner / f"{cell}.json"
        path.write_text(json.dumps(found, indent=1) + "\n")
        results.append(found)
        if not (Path("lef") / f"{cell}.lef").is_file():
            print(kit_comparison(found, options.corner))

    if options.lib:
        name = options.library or options.lib.stem
        try:
            text = liberty.library(results, name, CORNERS[options.corner], options.written_by)
        except liberty.LibertyError as error:
            print(f"aptflopgen: {error}", file=sys.stderr)
            return 1
        options.lib.parent.mkdir(parents=True, exist_ok=True)
        options.lib.write_text(text)
        print(f"wrote {options.lib}")
    return 0
