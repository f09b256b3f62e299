"""A split gate between wide neighbours: P 1000 nm over N 600 nm leaves no legal pad pair."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [
    pmos("P1", "left", "A", "VDD", 1120), nmos("N1", "left", "A", "VSS", 740),
    pmos("P2", "left", "B", "mid", 1000), nmos("N2", "left", "C", "mid", 600),
    pmos("P3", "mid", "A", "VDD", 1120), nmos("N3", "mid", "A", "VSS", 740),
]

cell = Cell(
    name="split_no_pair",
    ports=["A", "B", "C", "VDD", "VSS"],
    directions={"A": "input", "B": "input", "C": "input", "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=[("P1", "N1"), ("P2", "N2"), ("P3", "N3")],
)
