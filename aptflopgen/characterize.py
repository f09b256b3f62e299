"""Characterisation of an extracted flop with ngspice: tables, constraints, capacitance, leakage and energy."""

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
from .waves import Stimulus, WaveError, ramp

# The kit's Liberty index values, with one more load halfway along the first step, where a
# light output's slew bends too much for interpolation within 5 %.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 1.263, 2.5074)

QUICK = 0.05
GAP = 0.3
PUSH_OUT = 0.10
SETTLED = 0.05
GLITCH = 0.10

# searches
FIRST_TRIALS = 6
SEEDED_TRIALS = 3
TRIALS = 2
ROUNDS = 8
RESOLUTION = 0.004
RELATIVE = 0.1
EDGE_SHARE = 0.01
# a constraint near zero is resolved against half its CLK to Q delay
DELAY_SHARE = 0.5
PROGRESS_RUNS = 10


class CharacterisationError(Exception):
    pass


class SearchError(CharacterisationError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    models: str
    vdd: float
    temp: float
    # settling after an edge, against tt
    slowness: float


CORNERS = {
    "tt": Corner("tt", "tt", "mos_tt", 1.20, 25, 1.0),
    "ss": Corner("ss", "ss", "mos_ss", 1.08, 125, 1.7),
}


@dataclass(frozen=True)
class Flop:
    """A rising-edge flop: its pins, the active-low pin that forces Q to 0 (clear) or 1 (preset),
    and the data enable that keeps Q while low."""

    clock: str = "CLK"
    data: str = "D"
    q: str = "Q"
    q_n: str = "Q_N"
    force: str = None
    forced: int = 0
    enable: str = None

    @property
    def inputs(self):
        return [self.clock, self.data] + ([self.enable] if self.enable else []) + ([self.force] if self.force else [])

    @property
    def outputs(self):
        return [self.q] + ([self.q_n] if self.q_n else [])


FLOPS = {
    "sg13g2_dfrbp_1": Flop(force="RESET_B", forced=0),
    "sg13g2_dfrbpq_1": Flop(force="RESET_B", forced=0, q_n=None),
    "apt_dfsbp_1": Flop(force="SET_B", forced=1),
    "apt_edfrbp_1": Flop(force="RESET_B", forced=0, enable="DE"),
}


def settle(corner, load):
    """Time for an output to reach its rail after the input edge ends, in ns."""
    return corner.slowness * (0.6 + 13.0 * load)


# Episodes: a stimulus timeline with the events to measure

@dataclass
class Event:
    name: str
    pin: str
    middle: float
    rising_input: bool
    outputs: dict
    end: float


@dataclass
class Timeline:
    flop: Flop
    corner: Corner
    load: float
    stimulus: Stimulus = None
    now: float = 0.2
    events: list = field(default_factory=list)
    expected: list = field(default_factory=list)

    def __post_init__(self):
        if self.stimulus is None:
            # every input low, so a forcing pin starts active, but the enable high
            start = {pin: 0 for pin in self.flop.inputs}
            if self.flop.enable:
                start[self.flop.enable] = 1
            self.stimulus = Stimulus(self.corner.vdd, start)
            self.q = self.flop.forced if self.flop.force else None
        self.wait = settle(self.corner, self.load)

    def level(self, pin):
        return self.stimulus.level(pin, float("inf"))

    def move(self, pin, level, slew=QUICK, switches=False):
        """An edge at the cursor, then the cursor past its settling time. D and the enable are given the
        settling time of an unloaded output (0.6 ns at tt), longer than the setups of the cells characterised so far,
        since a clock edge may follow."""
        if self.level(pin) == level:
            return None
        middle = self.now + ramp(slew) / 2
        end = self.stimulus.edge(pin, level, middle, slew)
        if switches:
            self.now = end + self.wait
        elif pin in (self.flop.data, self.flop.enable):
            self.now = end + max(GAP, settle(self.corner, 0.0))
        else:
            self.now = end + GAP
        return middle

    def clock_in(self, value):
        """Q takes value by a quick clock cycle with D long set up."""
        flop = self.flop
        if flop.enable:
            self.move(flop.enable, 1)
        self.move(flop.clock, 0)
        self.move(flop.data, value)
        self.move(flop.clock, 1, switches=True)
        self.q = value

    def mark(self, name, pin, middle, slew, outputs):
        end = middle + ramp(slew) / 2 + self.wait
        self.events.append(Event(name, pin, middle, self.level(pin) == 1, outputs, end))
        self.now = max(self.now, end)

    def expect(self, time, levels):
        self.expected.append((time, levels))

    def output_levels(self, q):
        levels = {self.flop.q: q}
        if self.flop.q_n:
            levels[self.flop.q_n] = 1 - q
        return levels


# Delay transients

FORCE_STATES = ("force_clock1_data0", "force_clock1_data1", "force_clock0_data0", "force_clock0_data1")


def delay_timeline(flop, corner, slew, load, states=None):
    """Both clocked edges of Q, then the forcing edge in each state of CLK and D asked for."""
    line = Timeline(flop, corner, load)
    clock, data, force, forced = flop.clock, flop.data, flop.force, flop.forced
    first = 1 - forced if force else 1

    line.move(data, first)
    if force:
        line.move(force, 1)
    if not force:
        line.clock_in(1 - first)
        line.move(clock, 0)
        line.move(data, first)

    for value in (first, 1 - first):
        line.move(clock, 0)
        line.move(data, value)
        middle = line.move(clock, 1, slew, switches=True)
        line.mark(f"clock{value}", clock, middle, slew, line.output_levels(value))
        line.expect(line.now, line.output_levels(value))
        line.q = value

    if force:
        for clock_level in (1, 0):
            for data_level in (1 - forced, forced):
                if states is not None and f"force_clock{clock_level}_data{data_level}" not in states:
                    continue
                line.clock_in(1 - forced)
                if clock_level == 0:
                    line.move(clock, 0)
                line.move(data, data_level)
                line.expect(line.now, line.output_levels(1 - forced))
                middle = line.move(force, 0, slew, switches=True)
                line.mark(f"force_clock{clock_level}_data{data_level}", force, middle, slew, line.output_levels(forced))
                line.expect(line.now, line.output_levels(forced))
                line.move(force, 1)
                line.q = forced
    return line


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


def loads_of(flop, load):
    return {pin: load for pin in flop.outputs}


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


# Constraint and pulse width trials

@dataclass(frozen=True)
class Trial:
    kind: str
    edge: int
    offset: float


def trial_episode(line, trial, slews):
    """One episode on the timeline; returns the event whose output must move or stand."""
    flop, kind, edge, offset = line.flop, trial.kind, trial.edge, trial.offset
    clock, data, force, forced = flop.clock, flop.data, flop.force, flop.forced
    slew_pin, slew_clock = slews
    wait = line.wait

    if kind in ("setup", "hold"):
        new = edge if kind == "setup" else 1 - edge
        old = 1 - new
        line.clock_in(old)
        line.move(clock, 0)
        if kind == "setup":
            line.move(data, old)
            lead = max(offset + ramp(slew_pin) / 2, ramp(slew_clock) / 2) + GAP
            clock_middle = line.now + lead
            line.stimulus.edge(data, new, clock_middle - offset, slew_pin)
        else:
            line.move(data, new)
            lead = max(ramp(slew_clock) / 2, -offset + ramp(slew_pin) / 2) + GAP
            clock_middle = line.now + lead
            line.stimulus.edge(data, old, clock_middle + offset, slew_pin)
        line.stimulus.edge(clock, 1, clock_middle, slew_clock)
        data_middle = clock_middle + offset if kind == "hold" else clock_middle - offset
        end = max(clock_middle + ramp(slew_clock) / 2, data_middle + ramp(slew_pin) / 2)
        line.now = end + 2 * wait
        line.q = new
        return Event(f"{kind}{edge}@{offset:.4f}", clock, clock_middle, True, line.output_levels(new), line.now)

    if kind.startswith("enable_"):
        # the last digit is D, the level the flop takes while DE is high at the clock
        enable, value = flop.enable, int(kind[-1])
        line.clock_in(1 - value)
        line.move(clock, 0)
        line.move(data, value)
        line.move(enable, 1 - edge)
        if kind.startswith("enable_setup"):
            lead = max(offset + ramp(slew_pin) / 2, ramp(slew_clock) / 2) + GAP
            clock_middle = line.now + lead
            enable_middle = clock_middle - offset
            stored = value if edge == 1 else 1 - value
        else:
            lead = max(ramp(slew_clock) / 2, -offset + ramp(slew_pin) / 2) + GAP
            clock_middle = line.now + lead
            enable_middle = clock_middle + offset
            stored = value if edge == 0 else 1 - value
        line.stimulus.edge(enable, edge, enable_middle, slew_pin)
        line.stimulus.edge(clock, 1, clock_middle, slew_clock)
        end = max(clock_middle + ramp(slew_clock) / 2, enable_middle + ramp(slew_pin) / 2)
        line.now = end + 2 * wait
        line.q = stored
        return Event(f"{kind}/{edge}@{offset:.4f}", clock, clock_middle, True, line.output_levels(stored), line.now)

    if kind in ("recovery", "removal"):
        line.clock_in(1 - forced)
        line.move(clock, 0)
        line.move(data, 1 - forced)
        line.move(force, 0, switches=True)
        line.q = forced
        released = 1 - forced if kind == "recovery" else forced
        if kind == "recovery":
            lead = max(offset + ramp(slew_pin) / 2, ramp(slew_clock) / 2) + GAP
            clock_middle = line.now + lead
            line.stimulus.edge(force, 1, clock_middle - offset, slew_pin)
        else:
            lead = max(ramp(slew_clock) / 2, -offset + ramp(slew_pin) / 2) + GAP
            clock_middle = line.now + lead
            line.stimulus.edge(force, 1, clock_middle + offset, slew_pin)
        line.stimulus.edge(clock, 1, clock_middle, slew_clock)
        end = max(clock_middle + ramp(slew_clock) / 2, clock_middle + abs(offset) + ramp(slew_pin) / 2)
        line.now = end + 2 * wait
        line.q = released
        return Event(f"{kind}@{offset:.4f}", clock, clock_middle, True, line.output_levels(released), line.now)

    if kind.startswith("pulse_clock"):
        # edge 1: a high pulse that must clock D in; edge 0: a low pulse before the rising edge
        value = int(kind[-1])
        line.clock_in(1 - value)
        if edge == 1:
            line.move(clock, 0)
            line.move(data, value)
            start = line.now + ramp(slew_pin) / 2
            line.stimulus.edge(clock, 1, start, slew_pin)
            line.stimulus.edge(clock, 0, start + offset, slew_pin)
            measured = start
        else:
            line.move(data, value)
            start = line.now + ramp(slew_pin) / 2
            line.stimulus.edge(clock, 0, start, slew_pin)
            line.stimulus.edge(clock, 1, start + offset, slew_pin)
            measured = start + offset
        line.now = start + offset + ramp(slew_pin) / 2 + 2 * wait
        line.q = value
        return Event(f"{kind}/{edge}@{offset:.4f}", clock, measured, True, line.output_levels(value), line.now)

    if kind.startswith("pulse_force"):
        # the last digit is the level CLK holds through the pulse
        line.clock_in(1 - forced)
        if kind[-1] == "0":
            line.move(clock, 0)
        line.move(data, 1 - forced)
        start = line.now + ramp(slew_pin) / 2
        line.stimulus.edge(force, 0, start, slew_pin)
        line.stimulus.edge(force, 1, start + offset, slew_pin)
        line.now = start + offset + ramp(slew_pin) / 2 + 2 * wait
        line.q = forced
        return Event(f"{kind}@{offset:.4f}", force, start, False, line.output_levels(forced), line.now)

    raise CharacterisationError(f"no trial of kind {kind}")


def judge(found, event, vdd):
    """(whether the episode ends right, the delay of its switching output or None, the largest excursion)."""
    pin = next(iter(event.outputs))
    level = event.outputs[pin]
    volts = found.value(pin, event.end - 0.01)
    ends_right = abs(volts - level * vdd) <= SETTLED * vdd
    begin = event.middle - 0.5
    low, high = found.span(pin, begin, event.end)
    excursion = (high / vdd) if level == 0 else (1 - low / vdd)
    middle = found.crossing(pin, 0.5, level == 1, begin, event.end, vdd)
    delay = None if middle is None else middle - event.middle
    return ends_right, delay, excursion


@dataclass(eq=False)
class Search:
    kind: str
    edge: int
    standing: bool
    low: float
    high: float
    least: float = None
    passing: float = None
    failing: float = None
    reference: float = None
    result: float = None
    seeded: bool = True
    floor: float = RESOLUTION
    # offset: how far a trial missed (positive) or met (negative or zero) its limit, None where it lost the value
    slack: dict = field(default_factory=dict)
    widths: list = field(default_factory=list)

    def target(self):
        scale = max(abs(self.passing), DELAY_SHARE * (self.reference or 0.0))
        return max(self.floor, RELATIVE * scale)

    def aimed(self):
        """Two trials close about where the push-out meets its limit, or the thirds of the bracket."""
        width = self.passing - self.failing
        thirds = list(np.linspace(self.failing, self.passing, TRIALS + 2)[1:-1])
        outside, inside = self.slack.get(self.failing), self.slack.get(self.passing)
        stalled = len(self.widths) >= 2 and self.widths[-1] > 0.5 * self.widths[-2]
        if outside is None or inside is None or not outside > 0 >= inside or stalled:
            return thirds
        # push-out grows about exponentially towards the cliff, so its logarithm is interpolated
        limit = GLITCH if self.standing else PUSH_OUT * self.reference
        far, near = outside + limit, inside + limit
        if near > 0.05 * limit:
            share = (np.log(far) - np.log(limit)) / (np.log(far) - np.log(near))
        else:
            share = outside / (outside - inside)
        aim = self.failing + width * share
        half = 0.45 * self.target()
        low = max(aim - half, self.failing + 0.05 * width)
        high = min(aim + half, self.passing - 0.05 * width)
        return [low, high] if high - low > 0.05 * width else thirds

    def offsets(self):
        if self.passing is not None and self.failing is not None:
            offsets = np.array(self.aimed())
        else:
            offsets = np.linspace(self.low, self.high, SEEDED_TRIALS if self.seeded else FIRST_TRIALS)
        if self.least is not None:
            offsets = np.maximum(offsets, self.least)
        return sorted(set(float(offset) for offset in offsets))

    def resolved(self):
        if self.passing is None or self.failing is None:
            return False
        return self.passing - self.failing <= self.target()

    def update(self, offsets, verdicts, slacks=None):
        if slacks is not None:
            self.slack.update(zip(offsets, slacks))
        passing, failing = least_passing(offsets, verdicts)
        if passing is not None:
            self.passing = passing if self.passing is None else min(self.passing, passing)
        if failing is not None:
            self.failing = failing if self.failing is None else max(self.failing, failing)
        if passing is None:
            self.failing = max(offsets) if self.failing is None else max(self.failing, max(offsets))
        if self.passing is not None and self.failing is not None and self.failing >= self.passing:
            raise SearchError(f"{self.kind} of edge {self.edge} fails at {self.failing:.4f} ns above a pass at {self.passing:.4f} ns")
        width = self.high - self.low
        if self.passing is None:
            self.low, self.high = self.high, self.high + 1.5 * width
        elif self.failing is None:
            if self.least is not None and self.passing <= self.least:
                self.failing = self.least - RESOLUTION
            self.low, self.high = self.low - 1.5 * width, self.low
        if self.passing is not None and self.failing is not None:
            self.widths.append(self.passing - self.failing)
        if self.resolved():
            self.result = self.passing


def standing(kind, edge):
    """Whether a search judges Q holding its level rather than taking the new one in time."""
    if kind == "removal":
        return True
    if kind.startswith("enable_setup"):
        return edge == 0
    if kind.startswith("enable_hold"):
        return edge == 1
    return False


def family(kind):
    """setup or hold for the enable's searches, else the kind itself."""
    for name in ("setup", "hold"):
        if kind.startswith(f"enable_{name}"):
            return name
    return kind


def slack(search, outcome):
    """How far a trial's delay or excursion lies past its limit; None where the value was lost."""
    ends_right, delay, excursion = outcome
    if not ends_right:
        return None
    if search.standing:
        return excursion - GLITCH
    if delay is None:
        return None
    return delay - (1 + PUSH_OUT) * search.reference


def passes(search, outcome):
    ends_right, delay, excursion = outcome
    if not ends_right:
        return False
    if search.standing:
        return excursion <= GLITCH
    return delay is not None and delay <= (1 + PUSH_OUT) * search.reference


def least_passing(offsets, verdicts):
    """The least offset from which every greater one passes, and the greatest failing one below it."""
    if len(offsets) != len(verdicts) or not offsets:
        raise SearchError("a round needs one verdict for each offset")
    passing = failing = None
    for offset, verdict in sorted(zip(offsets, verdicts), reverse=True):
        if not verdict:
            failing = offset
            break
        passing = offset
    return passing, failing


def references(flop, searches):
    """The searches that push out the same CLK to Q edge, by (related pin, level Q takes)."""
    shared = {}
    for search in searches:
        kind, edge = search.kind, search.edge
        if search.standing:
            continue
        if kind == "setup":
            key = ("clock", edge)
        elif kind == "hold":
            key = ("clock", 1 - edge)
        elif kind == "recovery":
            key = ("clock", 1 - flop.forced)
        elif kind.startswith("pulse_clock") or kind.startswith("enable_"):
            key = ("clock", int(kind[-1]))
        elif kind.startswith("pulse_force"):
            key = ("force", flop.forced, int(kind[-1]))
        else:
            raise SearchError(f"no reference edge for {kind}")
        shared.setdefault(key, []).append(search)
    return shared


def constraint_search(job, ranges, slews, name, least=None, seeded=True):
    """The least passing offset of each (kind, edge), all trials of a round in one transient.

    ranges maps each (kind, edge) to the (centre, half width) of its first round.
    """
    corner, flop = job.corner, job.flop
    light = LOADS[0]
    # slow edges leave the boundary less sharp, so they are resolved more coarsely
    floor = max(RESOLUTION, EDGE_SHARE * ramp(max(slews)))
    searches = [Search(kind, edge, standing(kind, edge), centre - span, centre + span, least, seeded=seeded, floor=floor)
                for (kind, edge), (centre, span) in ranges.items()]

    for round_number in range(1, ROUNDS + 1):
        live = [search for search in searches if search.result is None]
        if not live:
            break
        line = Timeline(flop, corner, light)
        line.move(flop.data, 1 - flop.forced if flop.force else 1)
        if flop.force:
            line.move(flop.force, 1)
        plan, proposed = [], {search: search.offsets() for search in live}
        if round_number == 1:
            # one long-offset episode for each output edge gives the CLK to Q that its searches push out
            for key, sharing in references(flop, live).items():
                far = max(max(proposed[search]) for search in sharing) + 2.0 + ramp(max(slews))
                first = sharing[0]
                plan.append((key, far, trial_episode(line, Trial(first.kind, first.edge, far), slews)))
        for search in live:
            for offset in proposed[search]:
                plan.append((search, offset, trial_episode(line, Trial(search.kind, search.edge, offset), slews)))
        found = job.transient("constraint", f"{name}-r{round_number}", line, loads_of(flop, light), coarse=True)

        for key, sharing in (references(flop, live).items() if round_number == 1 else ()):
            far, event = next((offset, event) for owner, offset, event in plan if owner == key)
            ends_right, delay, _ = judge(found, event, corner.vdd)
            if not ends_right or delay is None:
                raise SearchError(f"{name}: {sharing[0].kind} of edge {sharing[0].edge} never stores, even {far:.3f} ns away")
            for search in sharing:
                search.reference = delay
        for search in live:
            trials = [(offset, judge(found, event, corner.vdd)) for owner, offset, event in plan if owner is search]
            search.update([offset for offset, _ in trials], [passes(search, outcome) for _, outcome in trials],
                          [slack(search, outcome) for _, outcome in trials])

    unresolved = [f"{search.kind} edge {search.edge}" for search in searches if search.result is None]
    if unresolved:
        raise SearchError(f"{name}: no boundary within {ROUNDS} transients for {', '.join(unresolved)}")
    return {(search.kind, search.edge): search.result for search in searches}


# Tables of constraints and pulse widths

# How a constraint moves with its pin's ramp and the clock's ramp (ns a ns), for the first step along an
# axis; measured on the extracted sg13g2_dfrbp_1 at tt. Later steps extrapolate from the table itself.
FIRST_GUESS = {"setup": 0.15, "recovery": 0.15, "hold": 0.0, "removal": -0.1}
SLOPES = {
    "setup": (0.15, -0.06),
    "recovery": (0.15, -0.06),
    "hold": (-0.09, 0.03),
    "removal": (-0.14, 0.05),
}


def predicted(table, row, column, slopes=(0.0, 0.0), axes=None):
    """A seed for a table entry from the entries already found next to it."""
    known = lambda i, j: 0 <= i and 0 <= j and (i, j) in table
    if known(row - 1, column) and known(row, column - 1) and known(row - 1, column - 1):
        return table[row - 1, column] + table[row, column - 1] - table[row - 1, column - 1]
    if known(row - 1, column) and known(row - 2, column):
        return 2 * table[row - 1, column] - table[row - 2, column]
    if known(row, column - 1) and known(row, column - 2):
        return 2 * table[row, column - 1] - table[row, column - 2]
    ramps = [ramp(slew) for slew in (axes or CONSTRAINT_SLEWS)]
    if known(row - 1, column):
        return table[row - 1, column] + slopes[0] * (ramps[row] - ramps[row - 1])
    if known(row, column - 1):
        return table[row, column - 1] + slopes[1] * (ramps[column] - ramps[column - 1])
    if known(row - 1, column - 1):
        return table[row - 1, column - 1]
    return None


def seed_span(slews, neighbour_slews):
    moved = max(abs(ramp(a) - ramp(b)) for a, b in zip(slews, neighbour_slews))
    return 0.04 + 0.05 * moved


def constraint_groups(flop):
    groups = {
        "setup": (("setup", 1), ("setup", 0)),
        "hold": (("hold", 1), ("hold", 0)),
    }
    if flop.enable:
        # both levels of D for each edge of DE, as either can be the slower
        groups["enable_setup"] = tuple((f"enable_setup_{value}", edge) for edge in (1, 0) for value in (1, 0))
        groups["enable_hold"] = tuple((f"enable_hold_{value}", edge) for edge in (1, 0) for value in (1, 0))
    if flop.force:
        groups["recovery"] = (("recovery", 1), ("removal", 1))
    return groups


def constraint_point(job, kinds, tables, row, column):
    """Every constraint at one point of the table, all in the same transients."""
    slews = (CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column])
    name = f"d{row}c{column}"
    seeds = {key: predicted(tables[key], row, column, SLOPES[family(key[0])]) for key in kinds}
    if any(seed is None for seed in seeds.values()):
        return constraint_search(job, {key: (FIRST_GUESS[family(key[0])], 0.3) for key in kinds}, slews, name,
                                 seeded=False)
    neighbour = (CONSTRAINT_SLEWS[max(row - 1, 0)], CONSTRAINT_SLEWS[max(column - 1, 0)])
    span = seed_span(slews, neighbour)
    return constraint_search(job, {key: (seed, span) for key, seed in seeds.items()}, slews, name)


def pulse_point(job, kinds, widths, at):
    slew = CONSTRAINT_SLEWS[at]
    least = ramp(slew) + 0.005
    name = f"{kinds[0][0]}-s{at}"
    seeds = {key: widths[key].get(at - 1) for key in kinds}
    if any(seed is None for seed in seeds.values()):
        return constraint_search(job, {key: (least + 0.4, 0.4) for key in kinds}, (slew, slew), name, least=least, seeded=False)
    span = seed_span((slew,), (CONSTRAINT_SLEWS[at - 1],))
    return constraint_search(job, {key: (seed, span) for key, seed in seeds.items()}, (slew, slew), name, least=least)


def pulse_groups(flop):
    groups = {"clock": tuple((f"pulse_clock_{value}", edge) for edge in (1, 0) for value in (1, 0))}
    if flop.force:
        groups["force"] = (("pulse_force_0", 0), ("pulse_force_1", 0))
    return groups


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

    def constraint_wave(diagonal):
        futures = {}
        for row in range(len(CONSTRAINT_SLEWS)):
            column = diagonal - row
            if 0 <= column < len(CONSTRAINT_SLEWS):
                futures[row, column] = pool.submit(constraint_point, job, kinds, tables, row, column)
        return futures

    def collect(futures):
        for (row, column), future in futures.items():
            for key, value in future.result().items():
                tables[key][row, column] = value

    pulse_futures = {(group, 0): pool.submit(pulse_point, job, group_kinds, widths, 0) for group, group_kinds in pulses.items()}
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
        for (group, at), future in list(pulse_futures.items()):
            for key, value in future.result().items():
                widths[key][at] = value
        pulse_futures = {(group, diagonal): pool.submit(pulse_point, job, group_kinds, widths, diagonal)
                         for group, group_kinds in pulses.items() if diagonal < len(CONSTRAINT_SLEWS)}
        wave = constraint_wave(diagonal)
    collect(wave)
    for (group, at), future in pulse_futures.items():
        for key, value in future.result().items():
            widths[key][at] = value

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
