"""An inverter whose NMOS is 1 nm narrower than Act.a allows."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [pmos("P0", "Y", "A", "VDD", 420), nmos("N0", "Y", "A", "VSS", 149)]

cell = Cell(name="narrow_device", ports=["Y", "A", "VDD", "VSS"],
            directions={"Y": "output", "A": "input", "VDD": "power", "VSS": "ground"},
            devices=devices, columns=[("P0", "N0")])
