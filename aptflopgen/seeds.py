"""How many route seeds close each cell, what a closed build costs, and with --measure its CLK to Q."""

import argparse
import itertools
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import build, characterize, cli, clock_to_q, layout, lef, rules as rule_table, timelines
from .lef import LefError
from .ngspice import SimulationError
from .place import PlaceError
from .route import RouteError

SEEDS = range(8)
ENOUGH = 4
CONFIG = "signoff/central.toml"
SEED_FOLDER = Path("build/seeds")


class MeasureError(Exception):
    pass


def seed_folder(name, seed):
    return SEED_FOLDER / name / str(seed)


def route_once(job):
    """One build in its own process. A route that does not close is a result, and so is a
    PlaceError (no columns, or a split gate with no legal pad pair), which comes before routing,
    fails every seed alike and is printed with its reason; any other failure is not. With measure
    the build writes its views under build/seeds/CELL/SEED, and a layout that the LEF writer
    refuses (a pin without access, Metal2 in the band) is a result as well."""
    root, name, seed, measure = job
    rules = rule_table.load()
    cell = build.describe(Path(root), name)
    started = time.process_time()
    try:
        if measure:
            report, measured = build.build_cell(Path(root), cell, rules, seed, Path(root) / seed_folder(name, seed))
            report = report | measured
        else:
            report = layout.build(cell, rules, seed=seed).report
    except (RouteError, PlaceError, LefError) as error:
        return {"cell": name, "seed": seed, "closed": False, "cpu_s": time.process_time() - started,
                "reason": str(error)}
    result = {"cell": name, "seed": seed, "closed": True, "cpu_s": time.process_time() - started,
              "routing_rounds": report["routing_rounds"], "pad_rounds": report["pad_rounds"]}
    if measure:
        result["access"] = report["access"]
    return result


def extract_command(name, seed):
    folder = seed_folder(name, seed)
    return ["signoff", "extract", CONFIG, name, "-D", f"views={folder}", "--to", str(folder / "extracted"),
            "--out", str(folder / "signoff"), "-j", "1"]


def measure_once(job):
    """signoff extract of one seed's layout, then the plain CLK to Q transient on its netlist."""
    root, name, seed = job
    flop = timelines.FLOPS.get(name)
    if flop is None:
        raise MeasureError(f"{name} has no pin roles in timelines.FLOPS, which the transient reads")
    folder = Path(root) / seed_folder(name, seed)
    netlist = folder / "extracted" / f"{name}.spice"
    netlist.unlink(missing_ok=True)
    done = subprocess.run(extract_command(name, seed), cwd=root, capture_output=True, text=True)
    if done.returncode != 0 or not netlist.is_file():
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise MeasureError(f"{name} seed {seed}: signoff extract failed with {done.returncode}: {last[0]}")
    try:
        return clock_to_q.measure(name, netlist, folder / "clock_to_q", clock_to_q.holds(flop))
    except SimulationError as error:
        raise MeasureError(f"{name} seed {seed}: {error}") from error


def tracks_in(span):
    """The platform's vertical Metal2 tracks (x in nm) that a pin's access span reaches, its ends included."""
    low, high = round(span["from_um"] * 1000), round(span["to_um"] * 1000)
    first = -(-(low - lef.TRACK_OFFSET) // lef.TRACK_PITCH)
    return {lef.TRACK_OFFSET + index * lef.TRACK_PITCH
            for index in range(first, (high - lef.TRACK_OFFSET) // lef.TRACK_PITCH + 1)}


def shared(access):
    """Pairs of pins with the platform's Metal2 tracks that both access spans reach, so that the
    block's router must share those tracks between them."""
    found = []
    for (first, one), (second, other) in itertools.combinations(sorted(access.items()), 2):
        common = tracks_in(one) & tracks_in(other)
        if common:
            found.append((first, second, tuple(sorted(common))))
    return found


def table(name, results):
    lines = [f"{name}: {sum(result['closed'] for result in results)} of {len(results)} seeds closed",
             "  seed  closed  routing rounds  pad rounds   CPU s"]
    for result in results:
        if result["closed"]:
            lines.append(f"  {result['seed']:>4}  yes     {result['routing_rounds']:>14}  {result['pad_rounds']:>10}"
                         f"  {result['cpu_s']:>6.1f}")
        else:
            lines.append(f"  {result['seed']:>4}  no      {'':>14}  {'':>10}  {result['cpu_s']:>6.1f}  "
                         f"{result['reason']}")
    return "\n".join(lines)


def measured_table(name, results):
    """CLK to Q and pin access of every closed seed, in seed order, and the seed with the least worse edge."""
    closed = [result for result in results if result["closed"]]
    lines = [f"{name}: CLK to Q at tt, {clock_to_q.SLEW_NS * 1e3:g} ps clock slew, {clock_to_q.LOAD_FF} fF on "
             f"each output, on the netlist of signoff extract",
             "  seed  rounds    rise ps    fall ps   worse ps  access spans um (from to)  shared Metal2 tracks (x um)"]
    for result in closed:
        delay = result["clock_to_q"]
        spans = " ".join(f"{pin} {span['span_um']:.3f} ({span['from_um']:.3f} {span['to_um']:.3f})"
                         for pin, span in sorted(result["access"].items()))
        pairs = ", ".join(f"{first}/{second} {len(common)} ({common[0] / 1000:.2f} to {common[-1] / 1000:.2f})"
                          for first, second, common in shared(result["access"]))
        lines.append(f"  {result['seed']:>4}  {result['routing_rounds']:>6}  {delay['rise']:>9.1f}  {delay['fall']:>9.1f}"
                     f"  {max(delay.values()):>9.1f}  {spans}  {pairs or 'none'}")
    fastest = least_worse(closed)
    if fastest is not None:
        lines.append(f"  least worse edge: seed {fastest['seed']}")
    return "\n".join(lines)


def least_worse(results):
    """The result with the least worse edge of CLK to Q, the lower seed on a tie."""
    found = None
    for result in sorted(results, key=lambda result: result["seed"]):
        if found is None or max(result["clock_to_q"].values()) < max(found["clock_to_q"].values()):
            found = result
    return found


def parser():
    found = argparse.ArgumentParser(prog="python -m aptflopgen seeds",
                                    description="Route each cell with several seeds, one process a build.")
    found.add_argument("cells", nargs="*", metavar="CELL", help="cells/CELL.py; every cell when none is given")
    found.add_argument("--seeds", type=cli.whole, nargs="+", default=list(SEEDS), metavar="N",
                       help=f"route seeds to try (default {SEEDS.start} to {SEEDS.stop - 1})")
    found.add_argument("--jobs", type=cli.positive, default=len(os.sched_getaffinity(0)), metavar="N",
                       help="builds at once (default one a core)")
    found.add_argument("--measure", action="store_true",
                       help=f"write each closed layout under {SEED_FOLDER}/CELL/SEED, extract it with signoff extract "
                            f"and print its CLK to Q at tt and pin access spans")
    return found


def main(arguments):
    options = parser().parse_args(arguments)
    root = Path.cwd()
    if not (root / "cells").is_dir():
        print("aptflopgen: run from the project's root, which holds cells/", file=sys.stderr)
        return 1
    names = options.cells or sorted(path.stem for path in (root / "cells").glob("*.py"))
    try:
        rules = rule_table.load()
    except rule_table.RuleError as error:
        print(f"aptflopgen: {error}", file=sys.stderr)
        return 1
    for name in names:
        try:
            build.describe(root, name, rules)
        except build.DescriptionError as error:
            print(f"aptflopgen: {error}", file=sys.stderr)
            return 1
        if options.measure and name not in timelines.FLOPS:
            print(f"aptflopgen: {name} has no pin roles in timelines.FLOPS, which --measure reads", file=sys.stderr)
            return 1
    jobs = [(str(root), name, seed, options.measure) for name in names for seed in options.seeds]
    with ProcessPoolExecutor(options.jobs) as pool:
        running = [pool.submit(route_once, job) for job in jobs]
        for done, result in enumerate(future.result() for future in as_completed(running)):
            verdict = "closed" if result["closed"] else "not closed"
            print(f"{result['cell']} seed {result['seed']}: {verdict}, {done + 1} of {len(jobs)} builds done",
                  file=sys.stderr, flush=True)
        results = [future.result() for future in running]

        if options.measure:
            closed = [result for result in results if result["closed"]]
            measuring = {pool.submit(measure_once, (str(root), result["cell"], result["seed"])): result
                         for result in closed}
            failed = []
            for done, future in enumerate(as_completed(measuring)):
                result = measuring[future]
                try:
                    result["clock_to_q"] = future.result()
                except MeasureError as error:
                    failed.append(str(error))
                print(f"{result['cell']} seed {result['seed']}: measured, {done + 1} of {len(closed)} done",
                      file=sys.stderr, flush=True)
            if failed:
                for message in failed:
                    print(f"aptflopgen: {message}", file=sys.stderr)
                return 1

    short = []
    for name in names:
        found = [result for result in results if result["cell"] == name]
        print(table(name, found))
        if options.measure:
            print(measured_table(name, found))
        if sum(result["closed"] for result in found) < min(ENOUGH, len(found)):
            short.append(name)
    if short:
        print(f"closed for fewer than {ENOUGH} seeds: {' '.join(short)}")
    return 0
