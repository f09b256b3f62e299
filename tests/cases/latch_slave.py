"""The slave latch of apt_dfsbp_1 with its input gate and set pull-up, clocks as pins."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [
    pmos("P8", "S", "CN", "MN", 1000), nmos("N8", "S", "CP", "MN", 600),
    pmos("P9", "slave_n", "S", "VDD", 420), nmos("N9", "slave_n", "S", "VSS", 420),
    pmos("P10", "S", "SET_B", "VDD", 420),
    pmos("P11", "S", "CP", "slave_fp", 420), pmos("P12", "slave_fp", "slave_n", "VDD", 420),
    nmos("N10", "S", "CN", "slave_f1", 420), nmos("N11", "slave_f1", "slave_n", "slave_f2", 420),
    nmos("N12", "slave_f2", "SET_B", "VSS", 420),
]

cell = Cell(
    name="latch_slave",
    ports=["S", "MN", "CP", "CN", "SET_B", "VDD", "VSS"],
    directions={"S": "output", "MN": "input", "CP": "input", "CN": "input", "SET_B": "input",
                "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=[("P8", "N10"), ("P11", "N8"), ("P12", "N11"), ("P10", "N12"), ("P9", "N9")],
)
