"""Cell layouts, CDL and LEF with their build report."""

import argparse
import importlib.util
import json
import sys
from pathlib import Path

from . import cli, layout, lef, netlist, rules as rule_table
from .lef import LefError
from .netlist import DescriptionError
from .place import PlaceError
from .route import RouteError
from .rules import RuleError

FAILURES = (RuleError, DescriptionError, PlaceError, RouteError, LefError, OSError)
SHOWN = {"width_um", "area_um2", "metal2_um2"}


def describe(root, name, rules=None):
    """The cell of cells/NAME.py; with rules, its device sizes are checked against them as well."""
    path = root / "cells" / f"{name}.py"
    if not path.is_file():
        raise DescriptionError(f"no description {path.relative_to(root)}")
    shown = path.relative_to(root)
    spec = importlib.util.spec_from_file_location(f"cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        raise DescriptionError(f"{shown} is not valid Python: line {error.lineno}: {error.msg}") from error
    except DescriptionError as error:
        raise DescriptionError(f"{shown}: {str(error).removeprefix(f'{name}: ')}") from error
    except Exception as error:
        # a description is run as it stands, so any error in it is the description's
        raise DescriptionError(f"{shown} fails to run: {type(error).__name__}: {error}") from error
    cell = getattr(module, "cell", None)
    if not isinstance(cell, netlist.Cell) or cell.name != name:
        raise DescriptionError(f"{shown} defines no cell named {name}")
    if rules is not None:
        try:
            layout.check_sizes(rules, cell)
        except DescriptionError as error:
            raise DescriptionError(f"{shown}: {error}") from error
    return cell


def build_cell(root, cell, rules, seed=None, out=None, progress=None):
    name = cell.name
    out = root / "build" if out is None else out
    gds_path = out / "gds" / f"{name}.gds"
    cdl_path = out / "cdl" / f"{name}.cdl"
    lef_path = out / "lef" / f"{name}.lef"
    report_path = out / "report" / f"{name}.json"

    # a failed build leaves no stale built views; the committed ones are
    # left alone for signoff's rebuilt check to compare
    for path in (gds_path, cdl_path, lef_path, report_path):
        path.unlink(missing_ok=True)
        path.parent.mkdir(parents=True, exist_ok=True)

    cdl_path.write_text(netlist.cdl(cell))

    drawn_layout = layout.build(cell, rules, seed=seed, progress=progress)
    layout.write_gds(drawn_layout, rules, gds_path)

    # the abstract comes from the GDS as written, never from the router
    drawn = lef.read_cell(gds_path, cell, rules)
    intrusions = lef.band_intrusions(drawn, rules)
    if intrusions:
        net, box = intrusions[0]
        raise LefError(f"Metal2 of {net} at {tuple(value / 1000 for value in box)} um lies within "
                       f"{rules.metal2_band / 1000:g} um of the VSS edge, the band kept for a VDDR strip "
                       f"({len(intrusions)} rectangles)")
    lef_path.write_text(lef.lef_text(drawn, cell, rules))

    horizontal, vertical = lef.metal2_split(drawn)
    clear, total = lef.clear_tracks(drawn, rules)
    access = lef.access(drawn, cell, rules)
    measured = {
        "width_sites": drawn_layout.width // rules.site_width,
        "metal2_um2": (horizontal + vertical) / 1e6,
        "metal2_horizontal_um2": horizontal / 1e6,
        "metal2_vertical_um2": vertical / 1e6,
        "clear_tracks": clear,
        "tracks": total,
        "access": {pin: {"span_um": found.span / 1000, "from_um": found.interval[0] / 1000,
                         "to_um": found.interval[1] / 1000}
                   for pin, found in sorted(access.items())},
    }
    report = drawn_layout.report | measured
    report_path.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return drawn_layout.report, measured


def table(name, layout_report, measured):
    rows = [
        ("width", f"{measured['width_sites']} sites"),
        ("area", f"{layout_report['area_um2']:.2f} um2"),
        ("Metal2", f"{measured['metal2_um2']:.2f} um2, {measured['metal2_horizontal_um2']:.2f} horizontal and "
                   f"{measured['metal2_vertical_um2']:.2f} vertical"),
        ("clear tracks", f"{measured['clear_tracks']} of {measured['tracks']}"),
    ]
    for pin, span in measured["access"].items():
        rows.append((f"{pin} access", f"{span['span_um']:.3f} um ({span['from_um']:.3f} to {span['to_um']:.3f})"))

    # router figures
    rows += [(key, str(value)) for key, value in sorted(layout_report.items()) if key not in SHOWN]

    size = max(len(key) for key, _ in rows)
    return "\n".join([name] + [f"  {key:<{size}}  {value}" for key, value in rows])


def parser():
    found = argparse.ArgumentParser(prog="python -m aptflopgen build",
                                    description="Draw each cell and write its GDS, CDL, LEF and build report.")
    found.add_argument("cells", nargs="*", metavar="CELL", help="cells/CELL.py; every cell when none is given")
    found.add_argument("--seed", type=cli.whole, metavar="N", help="route seed in place of the description's; needs --out")
    found.add_argument("--out", type=Path, metavar="DIR", help="folder for gds/, cdl/, lef/ and report/ in place of build/")
    return found


def progress_line(name):
    """Routing progress on stderr, so that stdout and the written files are those of a quiet build."""
    def show(round_number, nets):
        print(f"{name}: routing round {round_number}, {nets} nets in conflict", file=sys.stderr, flush=True)
    return show


def main(arguments):
    command = parser()
    options = command.parse_args(arguments)
    # a build with another seed never overwrites the views that signoff compares
    if options.seed is not None and options.out is None:
        command.error("--seed needs --out, so that build/ keeps the description's own seed")
    root = Path.cwd()
    if not (root / "cells").is_dir():
        print("aptflopgen: run the build from the project's root, which holds cells/", file=sys.stderr)
        return 1
    names = options.cells or sorted(path.stem for path in (root / "cells").glob("*.py"))
    out = None if options.out is None else options.out.resolve()
    failed = []
    try:
        rules = rule_table.load()
    except RuleError as error:
        print(f"aptflopgen: {error}", file=sys.stderr)
        return 1
    for name in names:
        try:
            cell = describe(root, name, rules)
            figures = build_cell(root, cell, rules, options.seed, out, progress_line(name))
        except FAILURES as error:
            message = str(error)
            named = message.startswith((name, f"cells/{name}.py"))
            print(f"aptflopgen: {message if named else f'{name}: {message}'}", file=sys.stderr)
            failed.append(name)
            continue
        print(table(name, *figures))
    if failed and len(names) > 1:
        print(f"aptflopgen: {len(failed)} of {len(names)} cells failed: {' '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0
