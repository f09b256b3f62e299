"""A cell description that names a device maker it never imports."""

from aptflopgen.netlist import Cell, nmos

devices = [pmos("P0", "Y", "A", "VDD", 420), nmos("N0", "Y", "A", "VSS", 420)]

cell = Cell(name="unknown_name", ports=["Y", "A", "VDD", "VSS"],
            directions={"Y": "output", "A": "input", "VDD": "power", "VSS": "ground"},
            devices=devices, columns=[("P0", "N0")])
