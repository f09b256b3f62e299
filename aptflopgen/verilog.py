"""Verilog simulation models of the cells, built from their Liberty groups."""

import argparse
import itertools
import re
import sys
from pathlib import Path


from . import liberty

# specify point of every arc
SLEW = 0.0966
LOAD = 0.0234
POINT = {"input_net_transition": SLEW, "total_output_net_capacitance": LOAD,
         "constrained_pin_transition": SLEW, "related_pin_transition": SLEW}

EDGES = {"rise": "posedge", "fall": "negedge"}
CLOCK_EDGES = {"rising": "posedge", "falling": "negedge"}
CHECKS = re.compile(r"(setup|hold|recovery|removal)_(rising|falling)")
STATE_VALUES = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
INTERNAL = ("clocked_on", "next_state", "clear", "preset", "notifier")


class VerilogError(Exception):
    pass


def plain(value):
    return str(getattr(value, "value", value)).strip()


def ns(value):
    return f"{round(value, 3) + 0.0:.3f}"


# Liberty boolean expressions in Verilog

class Expression(liberty.Expression):
    def verilog(self, tree=None, inner=False):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "name":
            return tree[1]
        if kind == "constant":
            return f"1'b{tree[1]}"
        if kind == "not":
            return "~" + self.verilog(tree[1], True)
        text = f"{self.verilog(tree[1], True)} {kind} {self.verilog(tree[2], True)}"
        return f"({text})" if inner else text


# Reading the library

def read_library(path):
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from error


class Cell:
    def __init__(self, path, cell):
        self.path, self.name = path, cell
        self.top = read_library(path)
        found = [group for group in self.top.get_groups("cell") if group.args and plain(group.args[0]) == cell]
        if len(found) != 1:
            raise VerilogError(f"{path}: " + (f"no cell {cell}" if not found else f"cell {cell} is there {len(found)} times"))
        self.group = found[0]
        self.units()
        self.templates = {plain(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                          for group in self.top.get_groups(kind) if group.args}

        # pins
        self.pins = {}
        for pin in self.group.get_groups("pin"):
            name = plain(pin.args[0]) if pin.args else ""
            if not NAME.fullmatch(name):
                self.fail(f"pin {name!r} is no Verilog name")
            direction = self.attribute(pin, "direction", f"pin {name}")
            if direction not in ("input", "output"):
                self.fail(f"pin {name} is {direction}, and only input and output pins are modelled")
            if pin.get_attributes("three_state"):
                self.fail(f"pin {name} is three-state, which is not modelled")
            self.pins[name] = pin
        if not self.pins:
            self.fail("no pins")
        if self.group.get_groups("bus") or self.group.get_groups("bundle"):
            self.fail("buses and bundles are not modelled")

        # ff group
        flops = self.group.get_groups("ff")
        if len(flops) != 1 or len(flops[0].args) != 2:
            self.fail(f"{len(flops)} ff groups, and one with two state names is needed")
        self.flop = flops[0]
        self.state, self.state_n = (plain(name) for name in self.flop.args)
        for name in (self.state, self.state_n):
            if not NAME.fullmatch(name) or name in self.pins or name in INTERNAL:
                self.fail(f"the ff state {name!r} is no Verilog name or is also a pin")
        for name in self.pins:
            if name in INTERNAL:
                self.fail(f"pin {name} has the name of a net of the model")
        if self.flop.get_attributes("clocked_on_also"):
            self.fail("clocked_on_also is not modelled")

    def fail(self, problem):
        raise VerilogError(f"{self.path}: {self.name}: {problem}")

    def units(self):
        time_unit = plain(self.top.get("time_unit", "1ns"))
        load_unit = self.top.get("capacitive_load_unit", [1, "pf"])
        load_unit = [plain(part).lower() for part in load_unit] if isinstance(load_unit, list) else [plain(load_unit)]
        if time_unit != "1ns" or load_unit not in (["1", "pf"], ["1.0", "pf"]):
            raise VerilogError(f"{self.path}: the units are {time_unit} and {', '.join(load_unit)}, "
                               "and only 1ns and (1, pf) are read")

    def attribute(self, group, key, entry, default=None):
        values = group.get_attributes(key)
        if len(values) > 1:
            self.fail(f"{entry} states {key} {len(values)} times")
        if not values:
            if default is None:
                self.fail(f"{entry} has no {key}")
            return default
        return plain(values[0])

    def expression(self, text, what):
        try:
            found = Expression(text)
        except ValueError as error:
            self.fail(f'cannot translate the {what} "{text}" to Verilog: {error}')
        known = set(self.pins) | {self.state, self.state_n}
        if unknown := sorted(found.names() - known):
            self.fail(f'cannot translate the {what} "{text}" to Verilog: {", ".join(unknown)} is no pin or state')
        return found

    def flop_expression(self, key):
        text = self.attribute(self.flop, key, "the ff group", "")
        return self.expression(text, f"ff {key}") if text else None

    def active_level(self, pin):
        """The level of pin that asserts the clear or preset it drives."""
        levels = set()
        for key in ("clear", "preset"):
            found = self.flop_expression(key)
            if found is None or pin not in found.names():
                continue
            others = sorted(found.names() - {pin})
            for level, rest in itertools.product((0, 1), itertools.product((0, 1), repeat=len(others))):
                if found.value({pin: level, **dict(zip(others, rest))}):
                    levels.add(level)
        if len(levels) != 1:
            self.fail(f"the active level of {pin} cannot be told from the ff clear and preset")
        return levels.pop()

    # tables

    def table(self, timing, kind, arc):
        """The value of one table at the specify point, or None if the arc has no such table."""
        tables = timing.get_groups(kind)
        if not tables:
            return None
        if len(tables) > 1:
            self.fail(f"{arc} has {len(tables)} {kind} tables")
        table = tables[0]
        entry = f"{arc} {kind}"
        try:
            values = table.get_array("values")
            if table.args and plain(table.args[0]) == "scalar":
                return float(values.flat[0])
            template = self.templates.get(plain(table.args[0]) if table.args else "")
            if template is None:
                self.fail(f"{entry} names no template of the library")
            axes = []
            for number in (1, 2):
                variable = template.get_attributes(f"variable_{number}")
                if not variable:
                    break
                source = table if f"index_{number}" in table else template
                if f"index_{number}" not in source:
                    self.fail(f"{entry} has no index_{number}")
                index = [float(value) for value in source.get_array(f"index_{number}").flat]
                if plain(variable[0]) not in POINT:
                    self.fail(f"{entry} varies with {plain(variable[0])}, which has no specify point")
                axes.append((index, POINT[plain(variable[0])]))
            if not axes:
                self.fail(f"the template of {entry} has no variable_1")
            values = values.tolist()
            if len(axes) == 1:
                (index, point), = axes
                return liberty.along(index, values[0], point)
            (index_1, point_1), (index_2, point_2) = axes
            return liberty.at(index_1, index_2, values, point_1, point_2)
        except liberty.LibertyError as error:
            self.fail(f"{entry}: {error}")
        except (ValueError, IndexError, TypeError, AssertionError) as error:
            self.fail(f"{entry} cannot be read ({error})")

    def arcs(self):
        """(pin, related, timing_type, timing group, description) of every timing group."""
        for name, pin in self.pins.items():
            for timing in pin.get_groups("timing"):
                kind = self.attribute(timing, "timing_type", f"a timing group of {name}", "combinational")
                if timing.get_attributes("when"):
                    self.fail(f"a {kind} arc of {name} has a when, which is not modelled")
                related = self.attribute(timing, "related_pin", f"a {kind} arc of {name}")
                for other in related.split():
                    if other not in self.pins:
                        self.fail(f"the {kind} arc of {name} is related to {other}, which is no pin")
                    yield name, other, kind, timing, f"{name} from {other} ({kind})"

    # model text

    def ports(self):
        names = list(self.pins)
        lines = [f"module {self.name} ({', '.join(names)});"]
        for direction in ("output", "input"):
            chosen = [name for name in names if self.attribute(self.pins[name], "direction", name) == direction]
            if chosen:
                lines.append(f"  {direction} {', '.join(chosen)};")
        return lines

    def behaviour(self):
        state, state_n = self.state, self.state_n
        clocked_on = self.flop_expression("clocked_on")
        next_state = self.flop_expression("next_state")
        if clocked_on is None or next_state is None:
            self.fail("the ff group needs clocked_on and next_state")
        forces = [(key, found) for key in ("clear", "preset") if (found := self.flop_expression(key)) is not None]
        keys = [key for key, _ in forces]

        lines = ["", f"  reg {state}, {state_n};", "  reg notifier;",
                 f"  wire clocked_on = {clocked_on.verilog()};", f"  wire next_state = {next_state.verilog()};"]
        lines += [f"  wire {key} = {found.verilog()};" for key, found in forces]

        # clock edge
        load = f"{{{state}, {state_n}}} <= {{next_state, ~next_state}};"
        lines += ["", "  always @(posedge clocked_on)"]
        if forces:
            held = keys[0] if len(keys) == 1 else f"({' | '.join(keys)})"
            lines += [f"    if (!{held})", f"      {load}"]
        else:
            lines.append(f"    {load}")

        # asynchronous levels
        if forces:
            pair = f"{{{state}, {state_n}}}"
            forced_to = {"clear": "2'b01", "preset": "2'b10"}
            width = len(keys)
            lines += ["", f"  always @({' or '.join(keys)})", f"    case ({{{', '.join(keys)}}})" if width > 1 else f"    case ({keys[0]})"]
            lines.append(f"      {width}'b{'0' * width}: ;")
            for number, key in enumerate(keys):
                pattern = "".join("1" if other == number else "0" for other in range(width))
                lines.append(f"      {width}'b{pattern}: {pair} <= {forced_to[key]};")
            if width == 2:
                lines.append(f"      2'b11: {pair} <= {{{self.both_active(state, 1)}, {self.both_active(state_n, 2)}}};")
            lines += [f"      default: {pair} <= 2'bxx;", "    endcase"]

        # A timing check that fails makes the state unknown, as in the kit's models.
        lines += ["", f"  always @(notifier) {{{state}, {state_n}}} <= 2'bxx;", ""]

        for name, pin in self.pins.items():
            if self.attribute(pin, "direction", name) == "output":
                function = self.attribute(pin, "function", f"output {name}")
                lines.append(f"  assign {name} = {self.expression(function, f'function of {name}').verilog()};")
        return lines

    def both_active(self, name, number):
        letter = self.attribute(self.flop, f"clear_preset_var{number}", "the ff group", "X").upper()
        if letter == "N":
            return name
        if letter == "T":
            return f"~{name}"
        if letter not in STATE_VALUES:
            self.fail(f"clear_preset_var{number} is {letter}, not one of L, H, N, T, X")
        return STATE_VALUES[letter]

    def polarity(self, output):
        function = self.expression(self.attribute(self.pins[output], "function", f"output {output}"), f"function of {output}")
        if function.tree in (("name", self.state), ("not", ("name", self.state_n))):
            return "+"
        if function.tree in (("name", self.state_n), ("not", ("name", self.state))):
            return "-"
        return ""

    def data_source(self):
        """The pin Liberty marks as the flop's data, else the whole next state."""
        marked = [name for name, pin in self.pins.items()
                  if self.attribute(pin, "nextstate_type", f"pin {name}", "") == "data"]
        if len(marked) == 1:
            return marked[0]
        return self.flop_expression("next_state").verilog()

    def paths(self):
        lines = []
        source_of_data = self.data_source()
        for output, related, kind, timing, arc in self.arcs():
            if self.attribute(self.pins[output], "direction", output) != "output":
                continue
            rise, fall = (self.table(timing, f"cell_{edge}", arc) for edge in ("rise", "fall"))
            if kind in ("rising_edge", "falling_edge", "combinational"):
                for edge, value in (("rise", rise), ("fall", fall)):
                    if value is None:
                        self.fail(f"{arc} has no cell_{edge} table")
                source = f"{CLOCK_EDGES[kind[:-5]]} {related}" if kind != "combinational" else related
                target = f"({output} {self.polarity(output)}: {source_of_data})" if kind != "combinational" else output
                lines.append(f"    ({source} => {target}) = ({ns(rise)}, {ns(fall)});")
            elif kind in ("clear", "preset"):
                if rise is None and fall is None:
                    self.fail(f"{arc} has no cell_rise or cell_fall table")
                if rise is not None and fall is not None:
                    self.fail(f"{arc} has cell_rise and cell_fall, and an asynchronous path takes one edge")
                edge = "posedge" if self.active_level(related) else "negedge"
                level, value = ("1", rise) if rise is not None else ("0", fall)
                lines.append(f"    ({edge} {related} => ({output} : 1'b{level})) = {ns(value)};")
            else:
                self.fail(f"{arc} is a delay of a timing type that is not modelled")
        return lines

    def checks(self):
        clocks = self.flop_expression("clocked_on").names()
        forces = set()
        for key in ("clear", "preset"):
            if (expression := self.flop_expression(key)) is not None:
                forces |= expression.names()

        found, widths, merged = {}, [], False
        for pin, related, kind, timing, arc in self.arcs():
            if self.attribute(self.pins[pin], "direction", pin) != "input":
                continue
            values = {edge: self.table(timing, f"{edge}_constraint", arc) for edge in ("rise", "fall")}
            values = {edge: value for edge, value in values.items() if value is not None}

            # pulse widths
            if kind == "min_pulse_width":
                if pin != related:
                    self.fail(f"{arc} is a pulse width of another pin")
                needed = ["rise", "fall"] if pin in clocks else []
                if pin in forces:
                    needed.append("rise" if self.active_level(pin) else "fall")
                for edge in needed:
                    if edge not in values:
                        self.fail(f"{arc} has no {edge}_constraint table")
                widths += [f"    $width({EDGES[edge]} {pin}, {ns(value)}, 0, notifier);" for edge, value in values.items()]
                continue

            # setup, hold, recovery and removal
            check = CHECKS.fullmatch(kind)
            if not check:
                self.fail(f"{arc} is a constraint of a timing type that is not modelled")
            if not values:
                self.fail(f"{arc} has no rise_constraint or fall_constraint table")
            merged |= len(values) == 2
            data = f"{EDGES[next(iter(values))]} {pin}" if len(values) == 1 else pin
            reference = f"{CLOCK_EDGES[check[2]]} {related}"
            family = "setuphold" if check[1] in ("setup", "hold") else "recrem"
            limits = found.setdefault((family, reference, data), {})
            if check[1] in limits:
                self.fail(f"{arc} is there twice")
            limits[check[1]] = max(values.values())

        lines = []
        if merged:
            lines.append("    // Where Liberty has rise and fall constraints, the check takes the greater for either edge of data.")
        for (family, reference, data), limits in found.items():
            if family == "setuphold" and len(limits) == 2:
                lines.append(f"    $setuphold({reference}, {data}, {ns(limits['setup'])}, {ns(limits['hold'])}, notifier);")
            elif family == "recrem" and len(limits) == 2:
                lines.append(f"    $recrem({data}, {reference}, {ns(limits['recovery'])}, {ns(limits['removal'])}, notifier);")
            elif "hold" in limits:
                lines.append(f"    $hold({reference}, {data}, {ns(limits['hold'])}, notifier);")
            else:
                (kind, value), = limits.items()
                lines.append(f"    ${kind}({data}, {reference}, {ns(value)}, notifier);")
        return lines + widths

    def text(self, command):
        library = plain(self.top.args[0]) if self.top.args else "unnamed"
        lines = [f"// Generated by {command} from Liberty library {library} ({self.path}); do not edit.",
                 "`timescale 1ns/1ps", "`celldefine"]
        lines += self.ports()
        lines += self.behaviour()
        lines += ["", f"  // timing at input slews of {SLEW:g} ns and loads of {LOAD:g} pF", "  specify"]
        lines += self.paths() + self.checks()
        lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
        return "\n".join(lines)


def module_text(library_path, cell):
    """The Verilog of one cell of a Liberty library."""
    return Cell(library_path, cell).text(f"python -m aptflopgen verilog {cell} --lib {library_path}")


def parser():
    found = argparse.ArgumentParser(prog="python -m aptflopgen verilog",
                                    description="Write a Verilog model with a specify block for each cell.")
    found.add_argument("cells", nargs="+", metavar="CELL", help="a cell of the library")
    found.add_argument("--lib", type=Path, required=True, metavar="FILE", help="Liberty file to read")
    found.add_argument("--out", type=Path, default=Path("verilog"), metavar="DIR",
                       help="folder for CELL.v (default verilog)")
    return found


def main(arguments):
    options = parser().parse_args(arguments)

    try:
        texts = {cell: module_text(options.lib, cell) for cell in options.cells}
        options.out.mkdir(parents=True, exist_ok=True)
        for cell, text in texts.items():
            path = options.out / f"{cell}.v"
            path.write_text(text)
            print(f"wrote {path}")
    except VerilogError as error:
        print(f"aptflopgen: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"aptflopgen: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0
