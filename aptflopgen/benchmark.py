"""Cost of characterising one cell at both corners, the step check, and the library's projected sum."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import characterize, searches, timelines, waves
from .ngspice import SimulationError
from .searches import judge
from .timelines import CharacterisationError, Timeline, Trial, loads_of, trial_episode
from .waves import WaveError

BUDGET = 150.0
STEP_ERROR = 0.01

# Work of each cell of the first release against the measured flop:
# (events in a delay transient, constraint searches at each table point, pulse width searches at each slew).
# Two clocked edges and one forcing edge make three events; setup and hold of both data edges make four
# searches for each synchronous input, recovery and removal two for each asynchronous pin; the clock takes
# four pulse searches (high and low, storing either level) and each asynchronous pin two (CLK held low or high).
# A data enable's setup and hold are searched for both of its edges at both levels of D, eight searches.
LIBRARY = {
    "apt_dfsbp_1": (3, 6, 6),
    "apt_dfsbp_2": (3, 6, 6),
    "apt_edfrbp_1": (3, 14, 6),
    "apt_edfrbp_2": (3, 14, 6),
    "apt_srdfrtp_1": (3, 6, 6),
    "apt_srdfrtp_hv_1": (3, 6, 6),
    "apt_srdfrtp_2": (3, 6, 6),
    "apt_sdfbp_1": (2, 12, 4),
    "apt_mrdfrtp_1": (3, 6, 6),
}


class BenchmarkError(Exception):
    pass


def worst_error(found, reference):
    """(largest relative difference of any delay or slew, where) between two sets of delay figures."""
    worst = (0.0, None)
    for event, entry in reference.items():
        if event not in found:
            raise BenchmarkError(f"event {event} is missing from the run under test")
        for pin, figures in entry.items():
            if pin == "energy":
                continue
            for name, value, other in zip(("delay", "slew"), figures, found[event][pin]):
                error = abs(other - value) / abs(value)
                if error > worst[0]:
                    worst = (error, f"{pin} {name} of {event}: {other * 1e3:.2f} ps against {value * 1e3:.2f} ps")
    return worst


def delay_step_check(job, point):
    slew_at, load_at = point
    policy = characterize.delay_point(job, slew_at, load_at)
    reference = characterize.delay_point(job, slew_at, load_at, accuracy=waves.REFERENCE)
    return worst_error(policy, reference)


def constraint_step_check(job, values):
    """The same constraint episodes at the coarse step and at 1 ps: delays and verdicts."""
    corner, flop = job.corner, job.flop
    slews = (timelines.CONSTRAINT_SLEWS[0],) * 2
    episodes = []
    line = Timeline(flop, corner, timelines.LOADS[0])
    line.move(flop.data, 1 - flop.forced if flop.force else 1)
    if flop.force:
        line.move(flop.force, 1)
    for (kind, edge), value in values.items():
        far = value + 2.0
        episodes.append((kind, edge, far, trial_episode(line, Trial(kind, edge, far), slews)))
        for shift in (-0.02, 0.0, 0.02):
            episodes.append((kind, edge, value + shift, trial_episode(line, Trial(kind, edge, value + shift), slews)))
    coarse = job.transient("step", "coarse", line, loads_of(flop, timelines.LOADS[0]), coarse=True)
    fine = job.transient("step", "reference", line, loads_of(flop, timelines.LOADS[0]), accuracy=waves.REFERENCE)

    worst, flips, references = (0.0, None), [], {}
    for kind, edge, offset, event in episodes:
        outcomes = [judge(found, event, corner.vdd) for found in (coarse, fine)]
        if (kind, edge) not in references:
            references[kind, edge] = [outcome[1] for outcome in outcomes]
            continue
        verdicts = []
        for outcome, reference in zip(outcomes, references[kind, edge]):
            search = searches.Search(kind, edge, kind == "removal", 0, 0, reference=reference)
            verdicts.append(searches.passes(search, outcome))
        if verdicts[0] != verdicts[1]:
            flips.append(f"{kind} edge {edge} at {offset * 1e3:.1f} ps")
        delays = [outcome[1] for outcome in outcomes]
        if None not in delays:
            error = abs(delays[0] - delays[1]) / abs(delays[1])
            if error > worst[0]:
                worst = (error, f"{kind} edge {edge} at {offset * 1e3:.1f} ps: {delays[0] * 1e3:.2f} ps against {delays[1] * 1e3:.2f} ps")
    return worst, flips


def constraint_values(found):
    """The table's first entry of each constraint search at the fastest slews."""
    values = {}
    names = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery", "removal_rising": "removal"}
    for entry in found["constraints"]:
        if entry["timing_type"] not in names:
            raise BenchmarkError(f"no search of timing type {entry['timing_type']}")
        kind = names[entry["timing_type"]]
        for edge, table in ((1, "rise_constraint"), (0, "fall_constraint")):
            if table in entry:
                values[kind, edge] = entry[table][0][0]
    return values


def projection(costs):
    """CPU seconds of each cell of the library at one corner, from the measured flop's unit costs."""
    return {cell: costs["delay"] * events / 3 + costs["search"] * searches * 9 + costs["pulse"] * pulses * 3 + costs["fixed"]
            for cell, (events, searches, pulses) in LIBRARY.items()}


def unit_costs(job, cell):
    events, searches, pulses = LIBRARY.get(cell, (3, 6, 6))
    count = searches * 9 + pulses * 3
    return {
        "delay": job.seconds["delay"],
        "search": job.seconds["constraint"] / count,
        "pulse": job.seconds["constraint"] / count,
        "fixed": job.seconds["leakage"] + job.seconds["quiet"],
    }


def parser():
    found = argparse.ArgumentParser(prog="python -m aptflopgen benchmark",
                                    description="Characterise one cell at every corner and project the library's cost.")
    found.add_argument("cell", nargs="?", default="sg13g2_dfrbp_1", metavar="CELL",
                       help="cell to characterise (default sg13g2_dfrbp_1)")
    found.add_argument("--extracted", type=Path, default=Path("build/extracted"), metavar="DIR",
                       help="folder of the extracted CELL.spice (default build/extracted)")
    found.add_argument("--out", type=Path, default=Path("build/benchmark"), metavar="DIR",
                       help="folder for the results and decks (default build/benchmark)")
    return found


def main(arguments):
    options = parser().parse_args(arguments)
    width = characterize.workers()
    netlist = options.extracted / f"{options.cell}.spice"

    print(f"{options.cell} on {width} cores, budget {BUDGET:g} CPU s a cell and corner")
    totals, failed = {}, False
    try:
        for corner in sorted(timelines.CORNERS, reverse=True):
            started = time.monotonic()
            job, found = characterize.run_cell(options.cell, corner, netlist, options.out / corner / options.cell, width)
            print(characterize.summary(job, time.monotonic() - started))
            (options.out / corner / f"{options.cell}.json").write_text(json.dumps(found, indent=1) + "\n")
            total = sum(job.seconds.values())
            verdict = "within" if total <= BUDGET else "over"
            print(f"  {total:.1f} CPU s against {BUDGET:g}: {verdict} the budget")
            totals[corner] = projection(unit_costs(job, options.cell))

            if corner == "tt":
                check = characterize.Job(options.cell, netlist, job.ports, job.corner,
                                         options.out / "step" / options.cell, job.flop)
                for point in ((0, 0), (len(timelines.SLEWS) - 1, len(timelines.LOADS) - 1)):
                    error, where = delay_step_check(check, point)
                    state = "under" if error < STEP_ERROR else "NOT under"
                    print(f"  delay step at slew {timelines.SLEWS[point[0]]:g} ns, load {timelines.LOADS[point[1]]:g} pF: "
                          f"{100 * error:.2f} % from 1 ps at worst ({where}), {state} 1 %")
                    failed |= error >= STEP_ERROR
                (error, where), flips = constraint_step_check(check, constraint_values(found))
                state = "under" if error < STEP_ERROR and not flips else "NOT under"
                print(f"  constraint step: {100 * error:.2f} % from 1 ps at worst ({where}), "
                      f"{len(flips)} verdicts differ{': ' + ', '.join(flips) if flips else ''}, {state} 1 %")
                failed |= error >= STEP_ERROR or bool(flips)
    except (CharacterisationError, SimulationError, WaveError, BenchmarkError, OSError) as error:
        print(f"aptflopgen: {options.cell}: {error}", file=sys.stderr)
        return 1

    print("projection of the library (CPU s), from the unit costs measured above")
    print(f"  {'cell':<18} " + " ".join(f"{corner:>7}" for corner in totals))
    for cell in LIBRARY:
        print(f"  {cell:<18} " + " ".join(f"{totals[corner][cell]:7.1f}" for corner in totals))
    whole = sum(sum(cells.values()) for cells in totals.values())
    limit = BUDGET * len(LIBRARY) * len(totals)
    print(f"  sum {whole:.0f} CPU s ({whole / 60:.1f} min, {whole / 60 / width:.1f} min on {width} cores) "
          f"against {limit:.0f} CPU s ({limit / 60:.0f} min)")
    return 1 if failed else 0
