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
# trial rounds of one table point, and sessions that try its results at the loads not judged
ROUNDS = 16
CONFIRMS = 4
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
    # the loads its trials are judged at, the lightest first, and the CLK to Q at a long offset at each
    loads: list = field(default_factory=lambda: [LOADS[0]])
    references: dict = field(default_factory=dict)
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

    def reopen(self, load):
        """The result failed at load, which is judged from now on, so the search goes on above the result."""
        if self.result is None:
            raise SearchError(f"{self.kind} of edge {self.edge} has no result to reopen")
        span = 3 * self.target()
        self.failing, self.passing, self.result = self.result, None, None
        self.low, self.high = self.failing + span / 3, self.failing + span
        self.slack.clear()
        self.widths.clear()
        self.loads = sorted(set(self.loads) | {load})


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


def combined(search, outcomes):
    """One outcome of a trial from its outcome at each load: the greatest excursion and, where every load stores
    in time, the delay of the load furthest over its own CLK to Q, scaled to the lightest load's reference."""
    if not outcomes:
        raise SearchError(f"{search.kind} of edge {search.edge} has no outcome to judge")
    ends_right = all(outcome[0] for outcome in outcomes.values())
    excursion = max(outcome[2] for outcome in outcomes.values())
    if search.standing:
        return ends_right, None, excursion
    scaled = []
    for load, (_, delay, _) in outcomes.items():
        if load not in search.references or not search.reference:
            raise SearchError(f"{search.kind} of edge {search.edge} has no CLK to Q at {load * 1e3:g} fF")
        if delay is None:
            return ends_right, None, excursion
        scaled.append(delay * search.reference / search.references[load])
    return ends_right, max(scaled), excursion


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


def opening(flop, corner, load):
    """A timeline with D at the level the forcing pin does not give, and the pin released."""
    line = Timeline(flop, corner, load)
    line.move(flop.data, 1 - flop.forced if flop.force else 1)
    if flop.force:
        line.move(flop.force, 1)
    return line


def learn(name, plan, found, vdd, known):
    """CLK to Q of each long-offset episode of a run, by output edge and load."""
    for owner, offset, event, load in plan:
        if isinstance(owner, Search):
            continue
        key, first = owner
        ends_right, delay, _ = judge(found, event, vdd)
        if not ends_right or delay is None:
            raise SearchError(f"{name}: {first.kind} of edge {first.edge} never stores, even {offset:.3f} ns away "
                              f"with {load * 1e3:g} fF")
        known[key, load] = delay


def session(job, name, episodes, slews, known):
    """One transient a load of the episodes [(search, offset, load)], each load's run led by a long-offset episode for
    every output edge whose CLK to Q at that load is not known yet; returns {(search, offset): {load: outcome}}."""
    flop, corner = job.flop, job.corner
    shared = references(flop, list(dict.fromkeys(search for search, _, _ in episodes)))
    edge_of = {search: key for key, sharing in shared.items() for search in sharing}
    loads = sorted({load for _, _, load in episodes})
    runs, plans = [], []
    for load in loads:
        line, plan = opening(flop, corner, load), []
        here = [(search, offset) for search, offset, at in episodes if at == load]
        for key, sharing in shared.items():
            if (key, load) in known or not any(edge_of.get(search) == key for search, _ in here):
                continue
            far = max(offset for search, offset in here if edge_of.get(search) == key) + 2.0 + ramp(max(slews))
            first = sharing[0]
            plan.append(((key, first), far, trial_episode(line, Trial(first.kind, first.edge, far), slews), load))
        for search, offset in here:
            plan.append((search, offset, trial_episode(line, Trial(search.kind, search.edge, offset), slews), load))
        runs.append((line, loads_of(flop, load)))
        plans.append(plan)
    found = job.transients("constraint", name, runs, coarse=True)

    outcomes = {}
    for plan, waves_of_load in zip(plans, found):
        learn(name, plan, waves_of_load, corner.vdd, known)
    for search, key in edge_of.items():
        for load in loads:
            if (key, load) in known:
                search.references[load] = known[key, load]
        if LOADS[0] in search.references:
            search.reference = search.references[LOADS[0]]
    for plan, waves_of_load in zip(plans, found):
        for owner, offset, event, load in plan:
            if isinstance(owner, Search):
                outcomes.setdefault((owner, offset), {})[load] = judge(waves_of_load, event, corner.vdd)
    return outcomes


def trial_round(job, live, slews, name, known):
    proposed = {search: search.offsets() for search in live}
    episodes = [(search, offset, load) for search in live for offset in proposed[search] for load in search.loads]
    outcomes = session(job, name, episodes, slews, known)
    for search in live:
        trials = [combined(search, outcomes[search, offset]) for offset in proposed[search]]
        search.update(proposed[search], [passes(search, outcome) for outcome in trials],
                      [slack(search, outcome) for outcome in trials])


def worst_load(search, outcomes):
    """The load of {load: outcome} that fails the search furthest past its limit, a lost value first; None if all pass."""
    worst = None
    for load, outcome in outcomes.items():
        judged = combined(search, {load: outcome})
        if passes(search, judged):
            continue
        over = slack(search, judged)
        if worst is None or (worst[1] is not None and (over is None or over > worst[1])):
            worst = (load, over)
    return None if worst is None else worst[0]


def confirm(job, searches, slews, name, known):
    """Each result at every load of the delay tables that its search did not judge, as {search: worst load} for
    the searches that fail at one."""
    episodes = [(search, search.result, load) for search in searches for load in LOADS if load not in search.loads]
    if not episodes:
        return {}
    outcomes = session(job, name, episodes, slews, known)
    failed = {}
    for search in searches:
        load = worst_load(search, outcomes.get((search, search.result), {}))
        if load is not None:
            failed[search] = load
    return failed


def constraint_search(job, ranges, slews, name, least=None, seeded=True, loads=None):
    """The least offset of each (kind, edge) that passes at every load of the delay tables, with the loads its
    trials were judged at, as {(kind, edge): (offset, loads)}.

    ranges maps each (kind, edge) to the (centre, half width) of its first round, and loads to the loads judged from
    the start besides the lightest. Each round is one ngspice session with a transient for each load judged. Once
    every search is resolved its result is tried at the other loads, and a search that fails there goes on with
    the load that failed it worst judged too.
    """
    floor = max(RESOLUTION, EDGE_SHARE * ramp(max(slews)))
    loads = loads or {}
    searches = [Search(kind, edge, standing(kind, edge), centre - span, centre + span, least, seeded=seeded, floor=floor,
                       loads=sorted(set(loads.get((kind, edge), ())) | {LOADS[0]}))
                for (kind, edge), (centre, span) in ranges.items()]
    known, rounds, confirms = {}, 0, 0
    unconfirmed = list(searches)
    while unconfirmed:
        live = [search for search in searches if search.result is None]
        if live:
            if rounds == ROUNDS:
                unresolved = ", ".join(f"{search.kind} edge {search.edge}" for search in live)
                raise SearchError(f"{name}: no boundary within {ROUNDS} rounds for {unresolved}")
            rounds += 1
            trial_round(job, live, slews, f"{name}-r{rounds}", known)
            continue
        if confirms == CONFIRMS:
            raise SearchError(f"{name}: results still fail at a load not judged after {CONFIRMS} checks")
        confirms += 1
        failed = confirm(job, unconfirmed, slews, f"{name}-c{confirms}", known)
        for search, load in failed.items():
            search.reopen(load)
        unconfirmed = list(failed)
    return {(search.kind, search.edge): (search.result, tuple(search.loads)) for search in searches}
