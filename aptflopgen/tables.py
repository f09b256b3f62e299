"""Tables of constraints and pulse widths, each point searched from a seed that its neighbours give."""

from .searches import constraint_search, family
from .timelines import CONSTRAINT_SLEWS
from .waves import ramp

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


def inherited(judged, key, points):
    """The loads judged at any of the neighbouring points, which the search at the next point judges from the start."""
    return tuple(sorted({load for point in points for load in judged[key].get(point, ())}))


def constraint_point(job, kinds, tables, judged, row, column):
    """Every constraint at one point of the table, all in the same transients, as {key: (value, loads judged)}."""
    slews = (CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column])
    name = f"d{row}c{column}"
    seeds = {key: predicted(tables[key], row, column, SLOPES[family(key[0])]) for key in kinds}
    if any(seed is None for seed in seeds.values()):
        return constraint_search(job, {key: (FIRST_GUESS[family(key[0])], 0.3) for key in kinds}, slews, name,
                                 seeded=False)
    neighbour = (CONSTRAINT_SLEWS[max(row - 1, 0)], CONSTRAINT_SLEWS[max(column - 1, 0)])
    span = seed_span(slews, neighbour)
    points = ((row - 1, column), (row, column - 1), (row - 1, column - 1))
    loads = {key: inherited(judged, key, points) for key in kinds}
    return constraint_search(job, {key: (seed, span) for key, seed in seeds.items()}, slews, name, loads=loads)


def pulse_point(job, kinds, widths, judged, at):
    slew = CONSTRAINT_SLEWS[at]
    least = ramp(slew) + 0.005
    name = f"{kinds[0][0]}-s{at}"
    seeds = {key: widths[key].get(at - 1) for key in kinds}
    if any(seed is None for seed in seeds.values()):
        return constraint_search(job, {key: (least + 0.4, 0.4) for key in kinds}, (slew, slew), name, least=least, seeded=False)
    span = seed_span((slew,), (CONSTRAINT_SLEWS[at - 1],))
    loads = {key: inherited(judged, key, (at - 1,)) for key in kinds}
    return constraint_search(job, {key: (seed, span) for key, seed in seeds.items()}, (slew, slew), name, least=least,
                             loads=loads)


def pulse_groups(flop):
    groups = {"clock": tuple((f"pulse_clock_{value}", edge) for edge in (1, 0) for value in (1, 0))}
    if flop.force:
        groups["force"] = (("pulse_force_0", 0), ("pulse_force_1", 0))
    return groups

