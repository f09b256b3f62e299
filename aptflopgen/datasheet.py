"""Datasheet pages of characterised flops: tables read from Liberty, the layout drawn from GDS."""

import argparse
import html
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
from liberty.types import select_cell

from . import liberty, rules
from .liberty import LibertyError
from .rules import RuleError
from .timelines import CORNERS

# where the tables are read
DELAY_SLEW = 0.0966
DELAY_LOADS = (0.001, 0.0234, 0.108)
CHECK_SLEWS = (0.0186, 1.263)
COMPARED_SLEW = 0.1
COMPARED_LOAD = 0.02

# the units every figure is read in
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = [1.0, "pf"]

CHECK_TYPES = ("setup", "hold", "recovery", "removal")
CHECK_NAMES = {"setup": "Setup", "hold": "Hold", "recovery": "Recovery", "removal": "Removal"}
EDGES = {"rising": "rise", "falling": "fall"}

# layer, rules key, fill colour, opacity; drawn in this order
DRAWN = (
    ("NWell", "nwell", "#d8c000", 0.25),
    ("Activ", "activ", "#20a040", 0.45),
    ("GatPoly", "gatpoly", "#d02020", 0.55),
    ("Cont", "cont", "#202020", 0.75),
    ("Metal1", "metal1", "#2060d0", 0.40),
    ("Via1", "via1", "#702090", 0.75),
    ("Metal2", "metal2", "#e07800", 0.40),
)
TEXTS = ("metal1_text", "metal2_text")
BOUNDARY = "boundary"
PIXELS_PER_UM = 50
MARGIN_UM = 0.4
KEY_PIXELS = 34

COMMAND = "python -m aptflopgen datasheet"


class DatasheetError(Exception):
    pass


# Liberty

def plain(value):
    return str(getattr(value, "value", value))


@dataclass(frozen=True)
class Table:
    index_1: list
    index_2: list
    values: list


class Library:
    """One cell of one Liberty file; every failure names the file."""

    def __init__(self, path, cell, corner=None):
        self.path, self.cell = Path(path), cell
        try:
            self.top = liberty.read(path, cell)
            with open(path) as file:
                first = file.readline().rstrip("\n")
            # None, or the command that wrote the file with our characteriser
            self.writer = liberty.writer_of(first)
            self.generated = self.writer is not None
        except LibertyError as error:
            raise DatasheetError(str(error)) from error
        try:
            self.group = select_cell(self.top, cell)
        except KeyError:
            raise DatasheetError(f"{path}: no cell {cell}") from None

        for key, unit in UNITS.items():
            if plain(self.top.get(key)) != unit:
                self.fail(f"{key} is {plain(self.top.get(key))}, not {unit}", whole=True)
        load_unit = self.top.get("capacitive_load_unit")
        try:
            unit = [float(load_unit[0]), plain(load_unit[1]).lower()] if len(load_unit) == 2 else None
        except (TypeError, ValueError):
            unit = None
        if unit != LOAD_UNIT:
            self.fail(f"capacitive_load_unit is {load_unit}, not (1, pf)", whole=True)
        conditions = plain(self.top.get("default_operating_conditions"))
        if corner is not None and conditions != corner:
            self.fail(f"default_operating_conditions is {conditions}, and the file is given as corner {corner}",
                      whole=True)

    def fail(self, problem, whole=False):
        where = f"{self.path}" if whole else f"{self.path}: {self.cell}"
        raise DatasheetError(f"{where}: {problem}")

    def number(self, group, key, entry):
        value = group.get(key)
        try:
            value = float(value)
        except (TypeError, ValueError):
            self.fail(f"{entry} {key} is {value!r}, not a number")
        if not math.isfinite(value):
            self.fail(f"{entry} {key} is {value}")
        return value

    def corner(self):
        """(volts, degrees) of the library's operating point."""
        return self.number(self.top, "nom_voltage", "library"), self.number(self.top, "nom_temperature", "library")

    def thresholds(self):
        keys = ("input_threshold_pct_rise", "output_threshold_pct_rise",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")
        return tuple(self.number(self.top, key, "library") for key in keys)

    def area(self):
        value = self.number(self.group, "area", "cell")
        if value <= 0:
            self.fail(f"area is {value}")
        return value

    def pins(self):
        """{name: pin group} in the Liberty's order."""
        found = {}
        for group in self.group.get_groups("pin"):
            if len(group.args) != 1:
                self.fail(f"a pin group has arguments {group.args}")
            found[plain(group.args[0])] = group
        if not found:
            self.fail("no pins")
        return found

    def pin(self, name):
        pins = self.pins()
        if name not in pins:
            self.fail(f"no pin {name}")
        return pins[name]

    def direction(self, name):
        direction = plain(self.pin(name).get("direction"))
        if direction not in ("input", "output", "inout"):
            self.fail(f"pin {name} has direction {direction}")
        return direction

    def flop(self):
        groups = self.group.get_groups("ff")
        if len(groups) != 1 or len(groups[0].args) != 2:
            self.fail(f"{len(groups)} ff groups with two state names, and one is needed")
        group = groups[0]
        found = {"state": plain(group.args[0]), "state_n": plain(group.args[1])}
        for key in ("clocked_on", "next_state", "clear", "preset"):
            value = group.get(key)
            found[key] = None if value is None else plain(value)
        for key in ("clocked_on", "next_state"):
            if not found[key]:
                self.fail(f"the ff group has no {key}")
        return found

    def timing(self, pin, related, timing_type):
        found = [group for group in self.pin(pin).get_groups("timing")
                 if plain(group.get("related_pin")) == related and plain(group.get("timing_type")) == timing_type]
        if len(found) != 1:
            self.fail(f"pin {pin} has {len(found)} {timing_type} timing groups from {related}, and one is needed")
        return found[0]

    def table(self, group, kind, entry):
        tables = group.get_groups(kind)
        if len(tables) != 1:
            self.fail(f"{entry} has {len(tables)} {kind} tables, and one is needed")
        table = tables[0]
        try:
            values = table.get_array("values").tolist()
            index_1 = [float(value) for value in table.get_array("index_1")[0]] if "index_1" in table else None
            index_2 = [float(value) for value in table.get_array("index_2")[0]] if "index_2" in table else None
        except (ValueError, TypeError, IndexError, KeyError) as error:
            self.fail(f"{entry} {kind} is not a table of numbers ({error})")
        if index_2 and not index_1:
            self.fail(f"{entry} {kind} has an index_2 and no index_1")
        rows = len(index_1) if index_1 and index_2 else 1
        columns = len(index_2) if index_2 else len(index_1) if index_1 else 1
        if len(values) != rows or any(len(row) != columns for row in values):
            self.fail(f"{entry} {kind} does not match its index")
        if not all(math.isfinite(value) for row in values for value in row):
            self.fail(f"{entry} {kind} holds a value that is not finite")
        return Table(index_1, index_2, values if index_2 else values[0])

    def lookup(self, table, entry, x=None, y=None):
        """A table's value, bilinear in a 2-D table, linear in a 1-D one, the value of a scalar."""
        try:
            if table.index_2 is not None:
                return liberty.at(table.index_1, table.index_2, table.values, x, y)
            if table.index_1 is not None:
                return liberty.along(table.index_1, table.values, x)
        except LibertyError as error:
            self.fail(f"{entry}: {error}")
        if len(table.values) != 1:
            self.fail(f"{entry} has {len(table.values)} values and no index")
        return table.values[0]

    def timing_value(self, pin, related, timing_type, kind, x, y=None):
        entry = f"{pin} from {related} ({timing_type})"
        return self.lookup(self.table(self.timing(pin, related, timing_type), kind, entry), f"{entry} {kind}", x, y)

    def timing_kinds(self, pin, related, timing_type, kinds):
        group = self.timing(pin, related, timing_type)
        return [kind for kind in kinds if group.get_groups(kind)]

    def checks(self):
        """(pin, related, timing type, table kind) of every setup, hold, recovery, removal and pulse width."""
        found = []
        for name, group in self.pins().items():
            for timing in group.get_groups("timing"):
                timing_type = plain(timing.get("timing_type"))
                if timing_type.split("_")[0] in CHECK_TYPES or timing_type == "min_pulse_width":
                    related = plain(timing.get("related_pin"))
                    found += [(name, related, timing_type, kind) for kind in ("rise_constraint", "fall_constraint")
                              if timing.get_groups(kind)]
        return found

    def energy(self, pin, related, kind, x=None, y=None, state=None):
        """Internal energy in pJ that a power tool books for one edge of pin, from related or, with related None,
        of the pin alone: the sum over its groups of those with no `when` and those whose `when` holds in state,
        a dictionary of pin levels."""
        found = [group for group in self.pin(pin).get_groups("internal_power")
                 if (group.get("related_pin") is None and related is None) or plain(group.get("related_pin")) == related]
        entry = f"internal power of {pin}" + (f" from {related}" if related else "")
        if not found:
            self.fail(f"no group of {entry}")
        total = 0.0
        for group in found:
            when = group.get("when")
            if when is not None:
                if state is None:
                    self.fail(f"{entry} has a when, and no state was given")
                try:
                    if not evaluate(plain(when), state):
                        continue
                except DatasheetError as error:
                    self.fail(f"{entry} when {plain(when)}: {error}")
            named = entry + (f" when {plain(when)}" if when is not None else "")
            total += self.lookup(self.table(group, kind, named), f"{named} {kind}", x, y)
        return total

    def capacitance(self, pin):
        value = self.number(self.pin(pin), "capacitance", f"pin {pin}")
        if value < 0:
            self.fail(f"pin {pin} capacitance is {value}")
        return value

    def leakage(self):
        """[(when, pW)] of every state."""
        states = []
        for group in self.group.get_groups("leakage_power"):
            when = group.get("when")
            if when is None:
                self.fail("a leakage_power group has no when")
            states.append((plain(when), self.number(group, "value", f"leakage_power {plain(when)}")))
        if not states:
            self.fail("no leakage_power states")
        return states


# Picks

def worst(states):
    """The (when, value) that leaks most."""
    if not states:
        raise DatasheetError("no leakage state to choose from")
    return max(states, key=lambda state: state[1])


def greater(edges):
    """The (edge, value) of the greater value, from {edge: value}."""
    if not edges:
        raise DatasheetError("no edge to choose from")
    return max(edges.items(), key=lambda item: item[1])


# Pin roles from the ff group

def expression(text):
    try:
        return liberty.Expression(text)
    except ValueError as error:
        raise DatasheetError(f"{text!r} is not a Liberty expression ({error})") from None


def evaluate(text, levels):
    """Value of a Liberty function of pins at the given levels."""
    found = expression(text)
    if unknown := sorted(found.names() - set(levels)):
        raise DatasheetError(f"{text!r} names {unknown[0]}, which is not a pin")
    return int(found.value(levels))


@dataclass(frozen=True)
class Roles:
    clock: str
    next_state: str
    data: tuple
    force: str
    # level of the forcing pin that acts, and the level Q takes
    active: int
    forced: int
    q: str
    q_n: str
    inputs: tuple
    outputs: tuple
    # the pin whose level `keeps` leaves the state as it was at a clock edge
    enable: str = None
    keeps: int = None
    state: str = "IQ"


def enable_of(next_state, pins, state):
    """(pin, level) of the one pin at whose level next_state is the state whatever the other pins are,
    or (None, None); DatasheetError if next_state reads the state without such a pin."""
    found = []
    for pin in pins:
        others = [name for name in pins if name != pin] + [state]
        for level in (0, 1):
            if all(evaluate(next_state, dict(zip(others, levels)) | {pin: level}) == levels[-1]
                   for levels in itertools.product((0, 1), repeat=len(others))):
                found.append((pin, level))
    if len(found) > 1:
        raise DatasheetError(f"{', '.join(pin for pin, _ in found)} each keep the state, and one enable is described")
    enable, keeps = found[0] if found else (None, None)
    # with the enable taking, or with no enable, the next state must not read the state
    for values in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, values))
        if enable and levels[enable] == keeps:
            continue
        if evaluate(next_state, levels | {state: 0}) != evaluate(next_state, levels | {state: 1}):
            raise DatasheetError(f"{next_state!r} reads {state} without a pin that keeps it")
    if enable and len(pins) == 1:
        raise DatasheetError(f"{next_state!r} has an enable {enable} and no data pin")
    return enable, keeps


def roles(library):
    flop = library.flop()
    pins = library.pins()
    names = list(pins)
    clock = flop["clocked_on"]
    state = flop["state"]
    if clock not in pins or library.direction(clock) != "input":
        library.fail(f"clocked_on {clock} is not an input pin; a rising-edge clock pin is needed")
    if state in pins:
        library.fail(f"the ff state {state} is also a pin")
    try:
        data = tuple(name for name in names if name in expression(flop["next_state"]).names())
        evaluate(flop["next_state"], {name: 0 for name in names} | {state: 0})
        enable, keeps = enable_of(flop["next_state"], data, state)
    except DatasheetError as error:
        library.fail(f"ff next_state: {error}")
    data = tuple(name for name in data if name != enable)

    force = active = forced = None
    if flop["clear"] and flop["preset"]:
        library.fail("the ff group has both clear and preset, which the datasheet does not describe")
    for key, level in (("clear", 0), ("preset", 1)):
        if flop[key]:
            match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", flop[key])
            if match is None or match.group(2) not in pins:
                library.fail(f"ff {key} {flop[key]!r} is not one pin or its complement")
            force, active, forced = match.group(2), 0 if match.group(1) else 1, level

    q = q_n = None
    for name in names:
        function = plain(pins[name].get("function")) if pins[name].get("function") is not None else None
        if function == flop["state"]:
            q = name
        elif function == flop["state_n"]:
            q_n = name
    if q is None:
        library.fail(f"no output has the function {flop['state']}")
    inputs = tuple(name for name in names if library.direction(name) == "input")
    outputs = tuple(name for name in (q, q_n) if name)
    return Roles(clock, flop["next_state"], data, force, active, forced, q, q_n, inputs, outputs, enable, keeps, state)


def describe(cell, role):
    if role.enable:
        words = (f"{cell} is a flip-flop that stores {' and '.join(role.data)} on the rising edge of {role.clock} while "
                 f"{role.enable} is {1 - role.keeps} and keeps its state while {role.enable} is {role.keeps}")
    else:
        words = f"{cell} is a flip-flop that stores {role.next_state} on the rising edge of {role.clock}"
    if role.force:
        kind = "preset" if role.forced else "clear"
        level = "low" if role.active == 0 else "high"
        words += f", with an asynchronous active-{level} {kind} ({role.force}) that forces {role.q} to {role.forced}"
    if role.q_n:
        words += f". Its outputs are {role.q} and its complement {role.q_n}."
    else:
        words += f". Its output is {role.q}."
    return words


def function_rows(role):
    """(header, rows) of the function table."""
    enables = [role.enable] if role.enable else []
    header = [role.clock, *role.data, *enables] + ([role.force] if role.force else []) + list(role.outputs)
    idle = [str(1 - role.active)] if role.force else []
    rows = []
    if role.force:
        rows.append(["x"] * (1 + len(role.data) + len(enables)) + [str(role.active)]
                    + [str(role.forced)] + ([str(1 - role.forced)] if role.q_n else []))
    if role.enable:
        rows.append(["rise"] + ["x"] * len(role.data) + [str(role.keeps)] + idle + ["held"] * len(role.outputs))
    taking = [str(1 - role.keeps)] if role.enable else []
    for levels in itertools.product((0, 1), repeat=len(role.data)):
        pins = dict(zip(role.data, levels)) | ({role.enable: 1 - role.keeps} if role.enable else {})
        value = evaluate(role.next_state, pins | {role.state: 0})
        rows.append(["rise", *map(str, levels)] + taking + idle + [str(value)] + ([str(1 - value)] if role.q_n else []))
    rows.append(["no rise"] + ["x"] * (len(role.data) + len(enables)) + idle + ["held"] * len(role.outputs))
    return header, rows


# Figures of one corner

def ps(value):
    return f"{value * 1e3:.1f}"


def femto(value):
    return f"{value * 1e3:.2f}"


def picowatts(value):
    return f"{value:.1f}"


def figure_name(value):
    return f"{value * 1e3:g}"


def slew_name(value):
    return f"{value * 1e3:g} ps"


def check_order(check):
    pin, related, timing_type, kind = check
    kind_at = (CHECK_TYPES + ("min",)).index(timing_type.split("_")[0])
    return kind_at, pin, related, kind != "rise_constraint"


def output_events(library, role, related, kind_of_q, slew=COMPARED_SLEW, load=COMPARED_LOAD):
    """Energy in pJ of one event on both outputs from related, by the edge of Q, at the compared point."""
    total = 0.0
    for pin in role.outputs:
        rises = (kind_of_q == "rise") == (pin == role.q)
        total += library.energy(pin, related, "rise_power" if rises else "fall_power", slew, load)
    return total


def data_pin(library, role):
    if len(role.data) != 1:
        library.fail(f"next_state {role.next_state} has {len(role.data)} pins, and the comparison needs one data pin")
    return role.data[0]


def steady(role, q, **levels):
    """Levels of every pin with the forcing pin idle, the enable taking and Q at q; levels gives the rest."""
    state = {pin: 0 for pin in role.inputs}
    if role.force:
        state[role.force] = 1 - role.active
    if role.enable:
        state[role.enable] = 1 - role.keeps
    state |= levels
    state[role.q] = q
    if role.q_n:
        state[role.q_n] = 1 - q
    return state


def edge_energy(library, pin, edge, state, slew=COMPARED_SLEW):
    """Booked energy of pin's edge (rise or fall) starting in state, at slew where the table has an index."""
    return library.energy(pin, None, f"{edge}_power", slew, state=state)


def cycle_energies(library, role, slew=COMPARED_SLEW, load=COMPARED_LOAD):
    """(energy of a clock cycle in which Q holds, of one in which Q changes), in pJ, each the mean of Q's two
    levels or directions. A cycle starts just after a rising edge of the clock. Where Q holds, the clock falls
    and rises with D at Q's level. Where Q changes, D moves while the clock is high, the clock falls, and its
    rise moves the outputs: that rise is booked by the state before it and by the output arcs."""
    clock, data = role.clock, data_pin(library, role)
    holds, changes = 0.0, 0.0
    for q in (0, 1):
        quiet = steady(role, q, **{clock: 1, data: q})
        holds += edge_energy(library, clock, "fall", quiet, slew)
        holds += edge_energy(library, clock, "rise", quiet | {clock: 0}, slew)
        value = 1 - q
        changes += edge_energy(library, data, "rise" if value else "fall", quiet, slew)
        moved = quiet | {data: value}
        changes += edge_energy(library, clock, "fall", moved, slew)
        changes += edge_energy(library, clock, "rise", moved | {clock: 0}, slew)
        changes += output_events(library, role, clock, "rise" if value else "fall", slew, load)
    return holds / 2, changes / 2


def quiet_edges(library, role):
    """[(label, pin, edge, [states])] of the input edges that leave the outputs steady, each energy the mean over
    its states: the clock with D at Q's level, D at either clock level, and the forcing pin and the enable with
    the clock low and D at Q's level."""
    clock, data = role.clock, data_pin(library, role)
    rows = []
    for edge in ("rise", "fall"):
        level = 0 if edge == "rise" else 1
        rows.append((f"{clock} {edge}, {data} at {role.q}'s level", clock, edge,
                     [steady(role, q, **{clock: level, data: q}) for q in (0, 1)]))
    for clock_level, name in ((0, "low"), (1, "high")):
        for edge in ("rise", "fall"):
            level = 0 if edge == "rise" else 1
            rows.append((f"{data} {edge}, {clock} {name}", data, edge,
                         [steady(role, q, **{clock: clock_level, data: level}) for q in (0, 1)]))
    if role.force:
        # Q already at the forced level, so neither edge moves it
        for edge in ("rise", "fall"):
            level = 0 if edge == "rise" else 1
            rows.append((f"{role.force} {edge}, {role.q} at {role.forced}", role.force, edge,
                         [steady(role, role.forced, **{clock: 0, data: role.forced, role.force: level})]))
    if role.enable:
        for edge in ("rise", "fall"):
            level = 0 if edge == "rise" else 1
            rows.append((f"{role.enable} {edge}, {data} at {role.q}'s level", role.enable, edge,
                         [steady(role, q, **{clock: 0, data: q, role.enable: level}) for q in (0, 1)]))
    return rows


def quiet_energy(library, pin, edge, states):
    return sum(edge_energy(library, pin, edge, state) for state in states) / len(states)


def check_edges(library, role, pin, kind):
    """{edge of pin: kind (setup or hold) against the clock's rise} at the compared point."""
    point = (CHECK_SLEWS[0], CHECK_SLEWS[0])
    return {edge: library.timing_value(pin, role.clock, f"{kind}_rising", f"{edge}_constraint", *point)
            for edge in ("rise", "fall")}


def compared(library, role):
    """The figures of the comparison with the kit flop."""
    data = data_pin(library, role)
    checks = {kind: greater(check_edges(library, role, data, kind)) for kind in ("setup", "hold")}
    if role.enable:
        checks |= {f"enable_{kind}": greater(check_edges(library, role, role.enable, kind)) for kind in ("setup", "hold")}
    states = library.leakage()
    holds, changes = cycle_energies(library, role)
    return {
        "area": library.area(),
        "clock_rise": library.timing_value(role.q, role.clock, "rising_edge", "cell_rise", COMPARED_SLEW, COMPARED_LOAD),
        "clock_fall": library.timing_value(role.q, role.clock, "rising_edge", "cell_fall", COMPARED_SLEW, COMPARED_LOAD),
        **checks,
        "clock_capacitance": library.capacitance(role.clock),
        "cycle_holds": holds,
        "cycle_changes": changes,
        "leakage_mean": sum(value for _, value in states) / len(states),
        "leakage_worst": worst(states),
    }


# The kit pair of an enable flop: the kit flop with the kit's mux in front of D

PAIR_MUX = "sg13g2_mux2_1"
# the mux input that each pin of the enable flop drives; the other data input takes the flop's Q
PAIR_INPUTS = {"data": "A1", "enable": "S"}


@dataclass(frozen=True)
class Pair:
    path: Path
    corner: str
    area: float
    slew: float
    load: float
    delays: tuple
    generated_by: str


def read_pair(path, corner):
    """The mux figures that python -m aptflopgen pair wrote for one corner."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise DatasheetError(f"{path}: not readable as JSON ({error})") from error

    def fail(problem):
        raise DatasheetError(f"{path}: {problem}")

    def positive(value, entry):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            fail(f"{entry} is {value!r}, not a positive number")
        return float(value)

    if not isinstance(found, dict):
        fail("not a JSON object")
    if found.get("cell") != PAIR_MUX:
        fail(f"cell is {found.get('cell')!r}, not {PAIR_MUX}")
    if found.get("corner") != corner:
        fail(f"corner is {found.get('corner')!r}, not {corner}")
    if not isinstance(found.get("generated_by"), str):
        fail("no generated_by")
    delays = found.get("delays")
    if not isinstance(delays, list) or not delays:
        fail("no delays")
    read = []
    for number, entry in enumerate(delays):
        if not isinstance(entry, dict):
            fail(f"delay {number} is not an object")
        if entry.get("pin") not in ("A0", "A1", "S"):
            fail(f"delay {number} has pin {entry.get('pin')!r}")
        for key in ("input_edge", "output_edge"):
            if entry.get(key) not in ("rise", "fall"):
                fail(f"delay {number} has {key} {entry.get(key)!r}")
        read.append((entry["pin"], entry["input_edge"], entry["output_edge"],
                     positive(entry.get("delay"), f"delay {number}")))
    return Pair(path, corner, positive(found.get("area_um2"), "area_um2"), positive(found.get("slew_ns"), "slew_ns"),
                positive(found.get("load_pf"), "load_pf"), tuple(read), found["generated_by"])


def pair_check(flop_edges, pair, mux_pin, kind):
    """(edge, value) of the greater setup or hold of the pair at mux_pin: for each edge of mux_pin, the worst
    over the mux's side states of the flop's check for the edge it makes at X, plus (setup) or less (hold)
    the mux's delay."""
    edges = {}
    for pin, input_edge, output_edge, delay in pair.delays:
        if pin != mux_pin:
            continue
        value = flop_edges[output_edge] + (delay if kind == "setup" else -delay)
        edges[input_edge] = max(edges.get(input_edge, value), value)
    if set(edges) != {"rise", "fall"}:
        raise DatasheetError(f"{pair.path}: {mux_pin} has delays for {', '.join(sorted(edges)) or 'no edge'}, "
                             "and both edges are needed")
    return greater(edges)


def pair_figures(library, role, pair):
    """The comparison figures of the kit flop with the mux in front of its D, for an enable flop."""
    figures = compared(library, role)
    data = data_pin(library, role)
    figures["area"] += pair.area
    for kind in ("setup", "hold"):
        edges = check_edges(library, role, data, kind)
        figures[kind] = pair_check(edges, pair, PAIR_INPUTS["data"], kind)
        figures[f"enable_{kind}"] = pair_check(edges, pair, PAIR_INPUTS["enable"], kind)
    return figures


def delay_arcs(library, role):
    """[(label, edge, pin, related, timing type)] from the clock and the forcing pin."""
    arcs = []
    for pin in role.outputs:
        for edge in ("rise", "fall"):
            arcs.append((f"{role.clock} to {pin}", edge, pin, role.clock, "rising_edge"))
    if role.force:
        kind = "preset" if role.forced else "clear"
        for pin in role.outputs:
            timing_type = kind if pin == role.q else ("clear" if role.forced else "preset")
            for delay in library.timing_kinds(pin, role.force, timing_type, ("cell_rise", "cell_fall")):
                edge = delay.split("_")[1]
                arcs.append((f"{role.force} to {pin}", edge, pin, role.force, timing_type))
    return arcs


# RST

def grid(header, rows):
    """Lines of an RST grid table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    lines = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        lines += [line(row), rule]
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def change(cell_value, kit_value, relative):
    if relative:
        if kit_value == 0:
            return "n/a"
        return f"{100 * (cell_value / kit_value - 1):+.1f} %"
    return f"{(cell_value - kit_value) * 1e3:+.1f} ps"


@dataclass(frozen=True)
class Inputs:
    cell: str
    libraries: dict
    kit: str
    kit_libraries: dict
    gds: Path
    report: Path
    command: str
    # corner: the mux figures of python -m aptflopgen pair, read for a cell with an enable
    pairs: dict = None


def read_report(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: no such file; make cells writes the build report")
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise DatasheetError(f"{path}: not readable as JSON ({error})") from error
    figures = {}
    for key in ("width_sites", "width_um", "area_um2"):
        value = report.get(key) if isinstance(report, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{path}: {key} is {value!r}, not a positive number")
        figures[key] = value
    return figures


def source(library, cell, corner):
    if library.writer and library.writer != liberty.CHARACTERISER:
        return f"``{library.writer}``, which runs ``python -m aptflopgen characterize`` into {library.path}"
    if library.generated:
        return f"``python -m aptflopgen characterize {cell} --corner {corner} --lib {library.path}``"
    return f"read from {library.path}, which our characteriser did not write"


def page(inputs):
    """(RST text, SVG text) of one cell."""
    cell, kit = inputs.cell, inputs.kit
    libraries = {corner: Library(path, cell, corner) for corner, path in inputs.libraries.items()}
    kit_libraries = {corner: Library(path, kit, corner) for corner, path in inputs.kit_libraries.items()}
    corners = list(libraries)
    report = read_report(inputs.report)
    picture = drawing(inputs.gds, cell)

    first = libraries[corners[0]]
    role = roles(first)
    for corner, library in list(libraries.items())[1:]:
        if roles(library) != role:
            library.fail(f"the pins or ff group differ from those in {first.path}")
    kit_roles = {corner: roles(library) for corner, library in kit_libraries.items()}
    pairs = {}
    if role.enable:
        given = inputs.pairs or {}
        if set(given) != set(corners):
            raise DatasheetError(f"{cell} has a data enable, and its comparison needs the figures of {PAIR_MUX} "
                                 f"(--kit-pair) at {', '.join(corners)}")
        pairs = {corner: read_pair(given[corner], corner) for corner in corners}
    for library in libraries.values():
        area = library.area()
        if abs(area - report["area_um2"]) > 1e-3:
            library.fail(f"area {area:g} um2 differs from {report['area_um2']:g} um2 in {inputs.report}")

    lines = [".. Generated by aptflopgen's datasheet writer; do not edit.",
             f"   Command: {inputs.command}",
             "   Inputs: " + ", ".join([str(path) for path in inputs.libraries.values()]
                                      + [str(path) for path in inputs.kit_libraries.values()]
                                      + [str(pair.path) for pair in pairs.values()]
                                      + [str(inputs.gds), str(inputs.report)]),
             ""]
    lines += heading(cell, "=")
    height = report["area_um2"] / report["width_um"]
    lines += [describe(cell, role) + f" The cell is {report['width_sites']} sites wide, {report['width_um']:.2f} um by "
              f"{height:.2f} um ({report['area_um2']:.2f} um2). Its circuit, its layout and the studies behind them "
              f"are described in `doc/cells/{cell}.rst <../cells/{cell}.rst>`_.", ""]

    # function
    lines += heading("Function", "-")
    header, rows = function_rows(role)
    lines += grid(header, rows) + [""]

    # pins
    lines += heading("Pins", "-")
    roles_of = {role.clock: "clock, rising edge", role.q: "stored value"}
    roles_of |= {pin: "data" for pin in role.data}
    if role.enable:
        roles_of[role.enable] = f"data enable, {'data taken' if role.keeps == 0 else 'state kept'} while high"
    if role.q_n:
        roles_of[role.q_n] = "complement of the stored value"
    if role.force:
        level = "low" if role.active == 0 else "high"
        roles_of[role.force] = f"asynchronous {'preset' if role.forced else 'clear'}, active {level}"
    rows = []
    for pin in list(role.inputs) + list(role.outputs):
        row = [pin, first.direction(pin), roles_of.get(pin, "")]
        row += [femto(library.capacitance(pin)) if pin in role.inputs else "" for library in libraries.values()]
        rows.append(row)
    lines += grid(["Pin", "Direction", "Function"] + [f"Capacitance {corner} (fF)" for corner in corners], rows)
    loads = [(first.number(first.pin(pin), "min_capacitance", f"pin {pin}"),
              first.number(first.pin(pin), "max_capacitance", f"pin {pin}")) for pin in role.outputs]
    lines += ["", f"Each output is characterised from {figure_name(min(low for low, _ in loads))} fF to "
              f"{figure_name(max(high for _, high in loads))} fF of load.", ""]

    # layout
    lines += heading("Layout", "-")
    lines += [f".. image:: {cell}.svg", f"   :alt: layout of {cell}", "",
              "The picture shows NWell, Activ, GatPoly, Cont, Metal1, Via1 and Metal2 of the cell's GDS, with its pin "
              "text, as the key under it names them.", ""]

    # timing
    lines += heading("Timing", "-")
    described = []
    for corner, library in libraries.items():
        volts, degrees = library.corner()
        described.append(f"{corner} at {volts:g} V and {degrees:g} C")
    input_threshold, output_threshold, low, high = first.thresholds()
    lines += [f"Every figure is read from the Liberty of its corner ({', '.join(described)}). Delays run from "
              f"{input_threshold:g} % of the input's swing to {output_threshold:g} % of the output's, and slews from "
              f"{low:g} % to {high:g} %. The delays and slews below are at an input slew of {slew_name(DELAY_SLEW)}, "
              "with the same load on both outputs.", ""]
    arcs = delay_arcs(first, role)
    columns = [f"{corner} {figure_name(load)} fF" for corner in corners for load in DELAY_LOADS]
    for title, table_kind in (("Delay (ps)", "cell"), ("Output slew (ps)", "transition")):
        rows = []
        for label, edge, pin, related, timing_type in arcs:
            kind = f"cell_{edge}" if table_kind == "cell" else f"{edge}_transition"
            rows.append([label, edge] + [ps(library.timing_value(pin, related, timing_type, kind, DELAY_SLEW, load))
                                         for library in libraries.values() for load in DELAY_LOADS])
        lines += grid([title, "Edge"] + columns, rows) + [""]

    lines += [f"Checks are given with the same slew on both pins, at {slew_name(CHECK_SLEWS[0])} and "
              f"{slew_name(CHECK_SLEWS[1])}, by the rules of doc/characterisation.rst, section Method, which every "
              "check and pulse width meets at each load of the delay tables.", ""]
    rows = []
    for pin, related, timing_type, kind in sorted(first.checks(), key=check_order):
        edge = kind.split("_")[0]
        if timing_type == "min_pulse_width":
            label = f"Pulse width, {pin} {'high' if edge == 'rise' else 'low'}"
        else:
            check, clock_edge = timing_type.split("_", 1)
            label = f"{CHECK_NAMES[check]}, {pin} {edge} to {related} {EDGES.get(clock_edge, clock_edge)}"
        values = []
        for library in libraries.values():
            for slew in CHECK_SLEWS:
                point = (slew,) if timing_type == "min_pulse_width" else (slew, slew)
                values.append(ps(library.timing_value(pin, related, timing_type, kind, *point)))
        rows.append([label] + values)
    lines += grid(["Check (ps)"] + [f"{corner} {slew_name(slew)}" for corner in corners for slew in CHECK_SLEWS], rows)
    lines += [""]

    # power
    lines += heading("Power", "-")
    figures = {corner: compared(library, role) for corner, library in libraries.items()}
    rows = [["Mean of the states"] + [picowatts(figures[corner]["leakage_mean"]) for corner in corners],
            ["Worst state"] + [picowatts(figures[corner]["leakage_worst"][1]) for corner in corners],
            ["State of the worst"] + [figures[corner]["leakage_worst"][0] for corner in corners]]
    states = len(first.leakage())
    lines += [f"Leakage is given as the mean of the {states} states of the Liberty and as its worst state.", ""]
    lines += grid(["Leakage (pW)"] + corners, rows) + [""]

    point = f"{COMPARED_SLEW * 1e3:g} ps"
    lines += [f"Energies are internal, in fJ, with every output event at an input slew of {point} and "
              f"{figure_name(COMPARED_LOAD)} fF on each output. Each is what the Liberty books for the edge in the "
              "state before it, summed over the internal power groups whose when holds there. The energy of an event "
              "that moves the outputs is the whole cell's, the input edge included, and the load's own charge is left "
              f"out. A clock cycle starts just after a rise of {role.clock}. In a cycle in which {role.q} holds, "
              f"{role.clock} falls and rises with {data_pin(first, role)} at {role.q}'s level. In a cycle in which "
              f"{role.q} changes, {data_pin(first, role)} moves while {role.clock} is high, {role.clock} falls, and "
              f"its rise moves the outputs; that rise is the event on the outputs plus what {role.clock}'s own groups "
              "book in the state before it, which in this project's libraries is 0. Each cycle is the mean of both "
              f"levels of {role.q} or both directions.", ""]
    rows = []
    for label, pin, edge, states in quiet_edges(first, role):
        rows.append([label] + [femto(quiet_energy(library, pin, edge, states)) for library in libraries.values()])
    for edge in ("rise", "fall"):
        rows.append([f"{role.clock} rise, {role.q} {edge}s"]
                    + [femto(output_events(library, role, role.clock, edge)) for library in libraries.values()])
    if role.force:
        edge = "rise" if role.forced else "fall"
        pin_edge = "fall" if role.active == 0 else "rise"
        rows.append([f"{role.force} {pin_edge}, {role.q} {edge}s"]
                    + [femto(output_events(library, role, role.force, edge)) for library in libraries.values()])
    rows.append([f"Clock cycle, {role.q} holds"] + [femto(figures[corner]["cycle_holds"]) for corner in corners])
    rows.append([f"Clock cycle, {role.q} changes"] + [femto(figures[corner]["cycle_changes"]) for corner in corners])
    lines += grid(["Event (fJ)"] + corners, rows) + [""]

    # comparison
    lines += comparison_lines(cell, kit, role, libraries, kit_libraries, figures, kit_roles, pairs)

    # sources
    lines += heading("Sources", "-")
    rows = [[f"Timing, power and area of {cell} at {corner}", source(library, cell, corner)]
            for corner, library in libraries.items()]
    rows += [[f"Timing, power and area of {kit} at {corner}", source(library, kit, corner)]
             for corner, library in kit_libraries.items()]
    rows += [[f"Delays and area of {PAIR_MUX} at {corner}", f"``{pair.generated_by}``"]
             for corner, pair in pairs.items()]
    rows.append(["Layout picture and cell size", f"``python -m aptflopgen build {cell}``"])
    lines += grid(["Figures", "Made by"], rows) + [""]
    lines += ["This page was written by::", "", f"   {inputs.command}", ""]
    return "\n".join(lines), picture


def comparison_lines(cell, kit, role, libraries, kit_libraries, figures, kit_roles, pairs=None):
    corners = list(libraries)
    flop_name = kit
    if role.enable:
        kit_figures = {corner: pair_figures(kit_libraries[corner], kit_roles[corner], pairs[corner]) for corner in corners}
        kit = f"{kit} with {PAIR_MUX}"
    else:
        kit_figures = {corner: compared(kit_libraries[corner], kit_roles[corner]) for corner in corners}
    lines = heading(f"Comparison with {kit}", "-")
    lines += [f"Both cells are read at the same points. CLK to Q is at an input slew of {COMPARED_SLEW * 1e3:g} ps and "
              f"{figure_name(COMPARED_LOAD)} fF on each output, setup and hold are the greater of the two edges of the "
              f"data pin at {slew_name(CHECK_SLEWS[0])} on both pins, and the energies and leakage are defined as in "
              "section Power. Area is the Liberty's.", ""]
    if role.enable:
        data, first = role.data[0], pairs[corners[0]]
        lines += [f"The pair is {flop_name} with {PAIR_MUX} in front of its D: {data} drives {PAIR_INPUTS['data']}, "
                  f"{role.enable} drives {PAIR_INPUTS['enable']} and the flop's Q drives the other input. Its area adds "
                  "the mux's. Its "
                  f"setup of a pin is, for each edge of the pin, the worst over the mux's side states of the flop's "
                  f"setup of the edge that reaches D plus the mux's delay to X, and its hold the flop's hold less that "
                  f"delay. The mux's delays are those of ``python -m aptflopgen pair`` on the extracted mux, at an "
                  f"input slew of {slew_name(first.slew)} with the flop's D pin ({femto(first.load)} fF at "
                  f"{corners[0]}) as its load; the flop's checks are still read at {slew_name(CHECK_SLEWS[0])} on D, "
                  "not at the slew the mux gives. The clock pin, energies and leakage are the flop's alone, without "
                  "the mux's, which are not measured here.", ""]

    rows_of = (
        ("Area (um2)", "area", lambda value: f"{value:.2f}", True),
        ("CLK to Q rise (ps)", "clock_rise", ps, True),
        ("CLK to Q fall (ps)", "clock_fall", ps, True),
        (f"Setup of {role.data[0]} (ps)" if role.enable else "Setup (ps)", "setup", None, False),
        (f"Hold of {role.data[0]} (ps)" if role.enable else "Hold (ps)", "hold", None, False),
    ) + ((
        (f"Setup of {role.enable} (ps)", "enable_setup", None, False),
        (f"Hold of {role.enable} (ps)", "enable_hold", None, False),
    ) if role.enable else ()) + (
        ("Clock pin capacitance (fF)", "clock_capacitance", femto, True),
        ("Energy per clock cycle, Q holds (fJ)", "cycle_holds", femto, True),
        ("Energy per clock cycle, Q changes (fJ)", "cycle_changes", femto, True),
        ("Leakage, mean (pW)", "leakage_mean", picowatts, True),
        ("Leakage, worst state (pW)", "leakage_worst", None, True),
    )
    rows = []
    for label, key, shown, relative in rows_of:
        row = [label]
        for corner in corners:
            ours, theirs = figures[corner][key], kit_figures[corner][key]
            if key in ("setup", "hold", "enable_setup", "enable_hold"):
                row += [f"{ps(ours[1])} ({ours[0]})", f"{ps(theirs[1])} ({theirs[0]})", change(ours[1], theirs[1], False)]
            elif key == "leakage_worst":
                row += [picowatts(ours[1]), picowatts(theirs[1]), change(ours[1], theirs[1], True)]
            else:
                row += [shown(ours), shown(theirs), change(ours, theirs, relative)]
        rows.append(row)
    header = ["Figure"]
    for corner in corners:
        header += [f"{cell} {corner}", f"{kit} {corner}", f"Change {corner}"]
    lines += grid(header, rows) + [""]

    slower = [f"the {edge} at {corner} by {ps(figures[corner][key] - kit_figures[corner][key])} ps"
              for corner in corners for edge, key in (("rise", "clock_rise"), ("fall", "clock_fall"))
              if figures[corner][key] > kit_figures[corner][key]]
    goal = "The design review (row 23) sets the goal that CLK to Q be no slower than the kit flop's. "
    if slower:
        goal += f"It is not met, since {cell} is slower on {listed_words(slower)}."
    else:
        goal += f"It is met on both edges at {' and '.join(corners)}."
    lines += [goal, ""]
    if role.enable:
        longer = [f"the {kind} of {pin} at {corner} by {ps(figures[corner][key][1] - kit_figures[corner][key][1])} ps"
                  for corner in corners for kind, pin, key in (("setup", role.data[0], "setup"),
                                                               ("setup", role.enable, "enable_setup"))
                  if figures[corner][key][1] > kit_figures[corner][key][1]]
        goal = (f"The goal of an enable flop is that the setup of {role.data[0]} and of {role.enable} be no longer "
                "than the pair's. ")
        if longer:
            goal += f"It is not met, since {cell} is longer on {listed_words(longer)}."
        else:
            goal += f"It is met for both pins at {' and '.join(corners)}."
        lines += [goal, ""]
    return lines


def listed_words(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


# Picture

def drawing(path, cell):
    """SVG text of the cell's drawing layers and pin text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; make cells writes the layout")
    try:
        gds = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise DatasheetError(f"{path}: not readable as GDS ({error})") from error
    found = [each for each in gds.cells if each.name == cell]
    if not found:
        raise DatasheetError(f"{path}: no cell {cell}")
    top = found[0]
    try:
        layers = rules.read_layers(rules.kit_file(rules.LAYER_PROPERTIES))
    except RuleError as error:
        raise DatasheetError(f"layer numbers: {error}") from error

    by_layer = {}
    for polygon in top.get_polygons(include_paths=True):
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    shapes = []
    for name, key, colour, opacity in DRAWN:
        polygons = by_layer.get(layers[key], [])
        if polygons:
            merged = gdstk.boolean(polygons, [], "or")
            shapes.append((name, colour, opacity, merged))
    if not shapes:
        raise DatasheetError(f"{path}: {cell} has no shapes on the drawing layers")
    texts = [label for label in top.get_labels() if (label.layer, label.texttype) in {layers[key] for key in TEXTS}]

    boundary = by_layer.get(layers[BOUNDARY])
    boxes = [polygon.bounding_box() for polygon in (boundary or [shape for *_, merged in shapes for shape in merged])]
    left = min(box[0][0] for box in boxes) - MARGIN_UM
    bottom = min(box[0][1] for box in boxes) - MARGIN_UM
    right = max(box[1][0] for box in boxes) + MARGIN_UM
    top_edge = max(box[1][1] for box in boxes) + MARGIN_UM

    # Pixels throughout, since some renderers mishandle fonts a fraction of a unit high.
    scale = PIXELS_PER_UM
    width, drawn_height = (right - left) * scale, (top_edge - bottom) * scale
    height = drawn_height + KEY_PIXELS

    def x(value):
        return number((value - left) * scale)

    def y(value):
        return number((top_edge - value) * scale)

    font = 'font-family="DejaVu Sans, Arial, sans-serif"'
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{number(width)}" height="{number(height)}" '
             f'viewBox="0 0 {number(width)} {number(height)}">',
             f"<title>{html.escape(cell)} layout</title>",
             f'<rect width="{number(width)}" height="{number(height)}" fill="#ffffff"/>']
    for name, colour, opacity, merged in shapes:
        outline = " ".join("M" + " L".join(f"{x(px)} {y(py)}" for px, py in polygon.points) + "Z" for polygon in merged)
        lines.append(f'<path d="{outline}" fill="{colour}" fill-opacity="{opacity}"><title>{name}</title></path>')
    for label in texts:
        lines.append(f'<text x="{x(label.origin[0])}" y="{y(label.origin[1])}" {font} font-size="16" '
                     'font-weight="bold" text-anchor="middle" dominant-baseline="middle" stroke="#ffffff" '
                     f'stroke-width="3" paint-order="stroke">{html.escape(label.text)}</text>')

    # key
    step = width / len(DRAWN)
    base = drawn_height + 10
    for at, (name, _, colour, opacity) in enumerate(DRAWN):
        lines.append(f'<rect x="{number(at * step + 5)}" y="{number(base)}" width="14" height="14" '
                     f'fill="{colour}" fill-opacity="{opacity}" stroke="#808080" stroke-width="0.5"/>')
        lines.append(f'<text x="{number(at * step + 24)}" y="{number(base + 12)}" {font} font-size="14">{name}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def number(value):
    return f"{value:.2f}".rstrip("0").rstrip(".") or "0"


# Command

def corner_paths(values, option):
    paths = {}
    for value in values:
        corner, equals, path = value.partition("=")
        if not equals or not corner or not path:
            raise DatasheetError(f"{option} {value}: give it as CORNER=FILE")
        if corner not in CORNERS:
            raise DatasheetError(f"{option} {value}: no corner {corner}; the corners are {', '.join(sorted(CORNERS))}")
        if corner in paths:
            raise DatasheetError(f"{option} names corner {corner} twice")
        paths[corner] = Path(path)
    return paths


def parser():
    found = argparse.ArgumentParser(prog=COMMAND, description="Write a cell's datasheet page and layout picture.")
    found.add_argument("cell", metavar="CELL", help="one of our cells, built and characterised")
    found.add_argument("--lib", action="append", required=True, metavar="CORNER=FILE",
                       help="the cell's Liberty at one corner, in the order of the page's columns")
    found.add_argument("--kit", required=True, metavar="CELL", help="the kit flop to compare with")
    found.add_argument("--kit-lib", action="append", required=True, metavar="CORNER=FILE",
                       help="the kit flop's Liberty at each corner of --lib")
    found.add_argument("--kit-pair", action="append", default=[], metavar="CORNER=FILE",
                       help="the figures of python -m aptflopgen pair at each corner, for a cell with a data enable")
    found.add_argument("--gds", type=Path, metavar="FILE", help="layout (default build/gds/CELL.gds)")
    found.add_argument("--report", type=Path, metavar="FILE", help="build report (default build/report/CELL.json)")
    found.add_argument("--out", type=Path, default=Path("doc/datasheets"), metavar="DIR",
                       help="folder for CELL.rst and CELL.svg (default doc/datasheets)")
    return found


def main(arguments):
    options = parser().parse_args(arguments)

    cell = options.cell
    words = [COMMAND, cell] + [f"--lib {value}" for value in options.lib] + [f"--kit {options.kit}"]
    words += [f"--kit-lib {value}" for value in options.kit_lib]
    words += [f"--kit-pair {value}" for value in options.kit_pair]
    words += [f"--{key} {getattr(options, key)}" for key in ("gds", "report") if getattr(options, key)]
    words.append(f"--out {options.out}")
    try:
        libraries = corner_paths(options.lib, "--lib")
        kit_libraries = corner_paths(options.kit_lib, "--kit-lib")
        if set(kit_libraries) != set(libraries):
            raise DatasheetError(f"--kit-lib gives corners {', '.join(kit_libraries)}, and --lib gives "
                                 f"{', '.join(libraries)}")
        pairs = corner_paths(options.kit_pair, "--kit-pair")
        if set(pairs) - set(libraries):
            raise DatasheetError(f"--kit-pair gives corner {', '.join(sorted(set(pairs) - set(libraries)))}, "
                                 f"which --lib does not")
        inputs = Inputs(cell, libraries, options.kit, {corner: kit_libraries[corner] for corner in libraries},
                        options.gds or Path("build/gds") / f"{cell}.gds",
                        options.report or Path("build/report") / f"{cell}.json", " ".join(words), pairs)
        text, picture = page(inputs)
        options.out.mkdir(parents=True, exist_ok=True)
        (options.out / f"{cell}.rst").write_text(text)
        (options.out / f"{cell}.svg").write_text(picture)
    except DatasheetError as error:
        print(f"aptflopgen: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"aptflopgen: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"wrote {options.out / f'{cell}.rst'} and {options.out / f'{cell}.svg'}")
    return 0
