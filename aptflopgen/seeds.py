"""How many route seeds close each cell, and what a closed build costs."""

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import build, cli, layout, rules as rule_table
from .place import PlaceError
from .route import RouteError

SEEDS = range(8)
ENOUGH = 4


def route_once(job):
    """One build in its own process. A route that does not close is a result, and so is a
    PlaceError (no columns, or a split gate with no legal pad pair), which comes before routing,
    fails every seed alike and is printed with its reason; any other failure is not."""
    root, name, seed = job
    rules = rule_table.load()
    cell = build.describe(Path(root), name)
    started = time.process_time()
    try:
        drawn = layout.build(cell, rules, seed=seed)
    except (RouteError, PlaceError) as error:
        return {"cell": name, "seed": seed, "closed": False, "cpu_s": time.process_time() - started,
                "reason": str(error)}
    report = drawn.report
    return {"cell": name, "seed": seed, "closed": True, "cpu_s": time.process_time() - started,
            "routing_rounds": report["routing_rounds"], "pad_rounds": report["pad_rounds"]}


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


def parser():
    found = argparse.ArgumentParser(prog="python -m aptflopgen seeds",
                                    description="Route each cell with several seeds, one process a build.")
    found.add_argument("cells", nargs="*", metavar="CELL", help="cells/CELL.py; every cell when none is given")
    found.add_argument("--seeds", type=cli.whole, nargs="+", default=list(SEEDS), metavar="N",
                       help=f"route seeds to try (default {SEEDS.start} to {SEEDS.stop - 1})")
    found.add_argument("--jobs", type=cli.positive, default=len(os.sched_getaffinity(0)), metavar="N",
                       help="builds at once (default one a core)")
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
    jobs = [(str(root), name, seed) for name in names for seed in options.seeds]
    with ProcessPoolExecutor(options.jobs) as pool:
        running = [pool.submit(route_once, job) for job in jobs]
        for done, result in enumerate(future.result() for future in as_completed(running)):
            verdict = "closed" if result["closed"] else "not closed"
            print(f"{result['cell']} seed {result['seed']}: {verdict}, {done + 1} of {len(jobs)} builds done",
                  file=sys.stderr, flush=True)
        results = [future.result() for future in running]
    short = []
    for name in names:
        found = [result for result in results if result["cell"] == name]
        print(table(name, found))
        if sum(result["closed"] for result in found) < min(ENOUGH, len(found)):
            short.append(name)
    if short:
        print(f"closed for fewer than {ENOUGH} seeds: {' '.join(short)}")
    return 0
