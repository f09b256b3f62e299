"""The kit's mux in front of the kit's flop: the delays of sg13g2_mux2_1 from each input to X with
the flop's D pin as its load, for the datasheet of an enable flop."""

import argparse
import json
import sys
from pathlib import Path

from . import liberty, ngspice, rules
from .characterize import KIT_LIBERTY
from .liberty import LibertyError
from .ngspice import SimulationError
from .rules import RuleError
from .timelines import CORNERS, CharacterisationError

MUX = "sg13g2_mux2_1"
FLOP = "sg13g2_dfrbp_1"
OUTPUT = "X"

# input slew of each arc, that of the datasheet's check point
SLEW = 0.0186
# edges at these times (ns), and the end of the transient
FIRST, SECOND, END = 1.0, 3.0, 5.0
STEP = 0.001

# (input, the levels of the other inputs): each side state of each arc. A0 is taken while S = 0, A1
# while S = 1; S moves X only when A0 and A1 differ, up in the first state and down in the second.
SIDES = (
    ("A0", {"S": 0, "A1": 0}), ("A0", {"S": 0, "A1": 1}),
    ("A1", {"S": 1, "A0": 0}), ("A1", {"S": 1, "A0": 1}),
    ("S", {"A0": 0, "A1": 1}), ("S", {"A0": 1, "A1": 0}),
)

COMMAND = "python -m aptflopgen pair"


class PairError(Exception):
    pass


def x_edge(pin, sides, edge):
    """The edge of X that an edge of pin makes in one side state."""
    if pin == "S" and sides["A0"] == 1:
        return "fall" if edge == "rise" else "rise"
    return edge


def deck(netlist, corner, pin, sides, load):
    """A transient with pin rising at FIRST and falling at SECOND, the other inputs held."""
    vdd = corner.vdd
    ramp = SLEW / 0.6
    ports, _ = ngspice.subcircuit(netlist, MUX)
    expected = {"X", "A0", "A1", "S", "VDD", "VSS"}
    if set(ports) != expected:
        raise PairError(f"{netlist}: {MUX} has ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    points = [(0, 0), (FIRST - ramp / 2, 0), (FIRST + ramp / 2, vdd), (SECOND - ramp / 2, vdd), (SECOND + ramp / 2, 0)]
    wave = " ".join(f"{time:.6g}n {level:g}" for time, level in points)
    side = " ".join(f"{name}={level}" for name, level in sides.items())
    middle = vdd / 2
    lines = [f"* {MUX} {pin} to {OUTPUT} with {side}, {corner.name}, {SLEW * 1e3:g} ps input slew, "
             f"{load * 1e3:.3f} fF on {OUTPUT}",
             f".lib cornerMOSlv.lib {corner.models}", f".include {Path(netlist).resolve()}", f".temp {corner.temp:g}", "",
             f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0", f"Vin {pin.lower()} 0 PWL({wave})"]
    lines += [f"V{name.lower()} {name.lower()} 0 {level * vdd:g}" for name, level in sides.items()]
    lines += [f"X1 {' '.join(port.lower() for port in ports)} {MUX}", f"Cx x 0 {load * 1e3:g}f", "",
              f".tran {STEP:g}n {END:g}n 0 {STEP:g}n"]
    for name, start, edge in (("first", FIRST - 0.5, "rise"), ("second", SECOND - 0.5, "fall")):
        out = x_edge(pin, sides, edge).upper()
        lines.append(f".meas tran {name} TRIG v({pin.lower()}) VAL={middle:g} TD={start:g}n {edge.upper()}=1 "
                     f"TARG v(x) VAL={middle:g} TD={start:g}n {out}=1")
    lines += [".end", ""]
    return "\n".join(lines)


def flop_load(path):
    """The capacitance of the kit flop's D pin in our Liberty of it, in pF."""
    try:
        group = liberty.kit_cell(path, FLOP)
    except LibertyError as error:
        raise PairError(str(error)) from error
    for pin in group.get_groups("pin"):
        if [str(argument) for argument in pin.args] == ["D"]:
            try:
                value = float(pin["capacitance"])
            except (KeyError, TypeError, ValueError):
                raise PairError(f"{path}: {FLOP} pin D has no capacitance") from None
            if not value > 0:
                raise PairError(f"{path}: {FLOP} pin D has capacitance {value}")
            return value
    raise PairError(f"{path}: {FLOP} has no pin D")


def kit_area(corner):
    path = liberty_path(corner)
    try:
        return float(liberty.kit_cell(path, MUX)["area"])
    except (LibertyError, KeyError, TypeError, ValueError) as error:
        raise PairError(f"{path}: no area of {MUX} ({error})") from None


def liberty_path(corner):
    return rules.kit_file(KIT_LIBERTY[corner.name])


def measure(netlist, corner, load, folder):
    """[{pin, sides, input edge, X edge, delay}] of every arc and side state, delays in ns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for number, (pin, sides) in enumerate(SIDES):
        path = folder / f"{pin}_{number}.spice"
        path.write_text(deck(netlist, corner, pin, sides, load))
        try:
            measures = ngspice.run(path).measures
        except SimulationError as error:
            raise PairError(f"{path}: {error}") from error
        for name, edge in (("first", "rise"), ("second", "fall")):
            delay = measures.get(name)
            if delay is None or not delay > 0:
                raise PairError(f"{path}: {pin} {edge} did not move {OUTPUT} ({name} is {delay})")
            found.append({"pin": pin, "sides": dict(sides), "input_edge": edge,
                          "output_edge": x_edge(pin, sides, edge), "delay": delay * 1e9})
    return found


def parser():
    found = argparse.ArgumentParser(prog=COMMAND, description=f"Measure the delays of {MUX} in front of {FLOP}.")
    found.add_argument("--corner", required=True, choices=sorted(CORNERS), help="process corner of the models")
    found.add_argument("--flop-lib", required=True, type=Path, metavar="FILE",
                       help=f"our Liberty of {FLOP} at the corner")
    found.add_argument("--netlist", type=Path, default=Path("build/extracted") / f"{MUX}.spice", metavar="FILE",
                       help=f"extracted {MUX} (default build/extracted/{MUX}.spice)")
    found.add_argument("--out", required=True, type=Path, metavar="FILE", help="JSON file to write")
    return found


def main(arguments):
    options = parser().parse_args(arguments)
    corner = CORNERS[options.corner]
    try:
        if not options.netlist.is_file():
            raise PairError(f"{options.netlist}: no such file; signoff extract writes it (make kit-extracted)")
        load = flop_load(options.flop_lib)
        delays = measure(options.netlist, corner, load, Path("build/pair") / corner.name)
        report = {"generated_by": f"{COMMAND} --corner {corner.name} --flop-lib {options.flop_lib} --out {options.out}",
                  "cell": MUX, "corner": corner.name, "netlist": str(options.netlist), "slew_ns": SLEW,
                  "load_pf": load, "load_from": f"pin D of {FLOP} in {options.flop_lib}",
                  "area_um2": kit_area(corner), "delays": delays}
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(json.dumps(report, indent=1) + "\n")
    except (PairError, CharacterisationError, RuleError) as error:
        print(f"aptflopgen: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0
