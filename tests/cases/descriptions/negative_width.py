"""An inverter whose NMOS is given a negative width."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [pmos("P0", "Y", "A", "VDD", 420), nmos("N0", "Y", "A", "VSS", -420)]

cell = Cell(name="negative_width", ports=["Y", "A", "VDD", "VSS"],
            directions={"Y": "output", "A": "input", "VDD": "power", "VSS": "ground"},
            devices=devices, columns=[("P0", "N0")])
