"""Stimulus timelines of a flop: the delay edges and the episodes of constraint and pulse trials."""

from dataclasses import dataclass, field

from .waves import Stimulus, ramp

# The kit's Liberty index values, with one more load halfway along the first step, where a
# light output's slew bends too much for interpolation within 5 %.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 1.263, 2.5074)

QUICK = 0.05
GAP = 0.3
SETTLED = 0.05


class CharacterisationError(Exception):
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


def loads_of(flop, load):
    return {pin: load for pin in flop.outputs}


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

