"""The master latch of apt_dfsbp_1 with its data inverter and set NAND, clocks as pins."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [
    pmos("P2", "d_n", "D", "VDD", 420), nmos("N2", "d_n", "D", "VSS", 420),
    pmos("P3", "master", "CP", "d_n", 420), nmos("N3", "master", "CN", "d_n", 420),
    pmos("P4", "master", "CN", "master_fp", 420), pmos("P5", "master_fp", "MN", "VDD", 420),
    nmos("N4", "master", "CP", "master_fn", 420), nmos("N5", "master_fn", "MN", "VSS", 420),
    pmos("P6", "MN", "master", "VDD", 1000), pmos("P7", "MN", "SET_B", "VDD", 420),
    nmos("N6", "MN", "master", "master_sn", 740), nmos("N7", "master_sn", "SET_B", "VSS", 740),
]

cell = Cell(
    name="latch_master",
    ports=["MN", "D", "CP", "CN", "SET_B", "VDD", "VSS"],
    directions={"MN": "output", "D": "input", "CP": "input", "CN": "input", "SET_B": "input",
                "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=[("P2", "N2"), ("P3", "N4"), ("P4", "N3"), ("P5", "N5"), ("P6", "N6"), ("P7", "N7")],
)
