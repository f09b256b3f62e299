"""Searches for the least passing offset of a constraint or a pulse, a transient a round."""

from dataclasses import dataclass, field

import numpy as np

from .timelines import LOADS, SETTLED, CharacterisationError, Timeline, Trial, loads_of, trial_episode
from .waves import ramp

PUSH_OUT = 0.10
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


class SearchError(CharacterisationError):
    pass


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

