"""A cell description cut off halfway through its device list."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [
    pmos("P0", "Y", "A", "VDD", 420), nmos("N0", "Y", "A", "VSS", 420),

cell = Cell(name="garbled_cell", ports=["Y", "A", "VDD", "VSS"], directions={}, devices=devices, columns=[])
