"""The enable select of apt_edfrbp_1: data and enable inverters and the AOI mux, the slave's state as a pin."""

from aptflopgen.netlist import Cell, nmos, pmos

devices = [
    pmos("P2", "de_n", "DE", "VDD", 420), nmos("N2", "de_n", "DE", "VSS", 420),
    pmos("P3", "d_n", "D", "VDD", 420), nmos("N3", "d_n", "D", "VSS", 420),
    pmos("P4", "DI", "d_n", "mux_p1", 420), pmos("P5", "mux_p1", "de_n", "VDD", 420),
    pmos("P6", "DI", "SL", "mux_p2", 420), pmos("P7", "mux_p2", "DE", "VDD", 420),
    nmos("N4", "DI", "d_n", "mux_n1", 420), nmos("N5", "mux_n1", "DE", "VSS", 420),
    nmos("N6", "DI", "SL", "mux_n2", 420), nmos("N7", "mux_n2", "de_n", "VSS", 420),
]

cell = Cell(
    name="enable_select",
    ports=["DI", "D", "DE", "SL", "VDD", "VSS"],
    directions={"DI": "output", "D": "input", "DE": "input", "SL": "input", "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=[(None, None), ("P3", "N3"), ("P5", "N5"), ("P4", "N4"), ("P6", "N6"), ("P7", "N7"), ("P2", "N2"),
             (None, None)],
)
