"""Two inverters whose outputs q_n and Q_N differ only in case."""

from aptflopgen.netlist import nmos, pmos

devices = [
    pmos("P1", "Q_N", "A", "VDD", 420), nmos("N1", "Q_N", "A", "VSS", 420),
    pmos("P2", "q_n", "A", "VDD", 420), nmos("N2", "q_n", "A", "VSS", 420),
]
arguments = dict(
    name="case_names",
    ports=["Q_N", "A", "VDD", "VSS"],
    directions={"Q_N": "output", "A": "input", "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=[("P1", "N1"), ("P2", "N2")],
)
