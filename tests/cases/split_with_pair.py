"""A split gate among narrow devices: P 420 nm over N 420 nm leaves room for a pad pair."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [
    pmos("P1", "left", "A", "VDD", 420), nmos("N1", "left", "A", "VSS", 420),
    pmos("P2", "left", "B", "mid", 420), nmos("N2", "left", "C", "mid", 420),
    pmos("P3", "mid", "A", "VDD", 420), nmos("N3", "mid", "A", "VSS", 420),
]

cell = Cell(
    name="split_with_pair",
    ports=["A", "B", "C", "VDD", "VSS"],
    directions={"A": "input", "B": "input", "C": "input", "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=[("P1", "N1"), ("P2", "N2"), ("P3", "N3")],
)
