"""Positive-edge D flop with asynchronous active-low set, Q and Q_N."""

from aptflopgen.netlist import Cell, nmos, pmos

# The slave node holds !Q, so Q is one inverter after it and Q_N two. SET_B is
# kept out of the path from CLK to Q: it forces the input NAND, the master
# (P8, with N8 opening the master keeper) and the slave keeper's NAND, which
# pulls the slave low while CLK is low. The inverter on D gives the master the
# polarity that this needs.
devices = [
    # clock buffers
    pmos("P0", "clk_n", "CLK", "VDD", 1120), nmos("N0", "clk_n", "CLK", "VSS", 740),
    pmos("P1", "clk_p", "clk_n", "VDD", 1120), nmos("N1", "clk_p", "clk_n", "VSS", 740),

    # d_in = D, or 1 while SET_B = 0
    pmos("P2", "d_n", "D", "VDD", 420), nmos("N2", "d_n", "D", "VSS", 420),
    pmos("P3", "d_in", "d_n", "VDD", 420), pmos("P4", "d_in", "SET_B", "VDD", 420),
    nmos("N3", "d_in", "d_n", "d_s", 420), nmos("N4", "d_s", "SET_B", "VSS", 420),

    # master gate, open while CLK is low
    pmos("P5", "master", "clk_p", "d_in", 420), nmos("N5", "master", "clk_n", "d_in", 420),

    # master keeper while CLK is high, and the set pull-up
    pmos("P6", "master_fp", "master_n", "VDD", 420), pmos("P7", "master", "clk_n", "master_fp", 420),
    nmos("N6", "master", "clk_p", "master_f1", 420), nmos("N7", "master_f1", "master_n", "master_f2", 420),
    nmos("N8", "master_f2", "SET_B", "VSS", 420), pmos("P8", "master", "SET_B", "VDD", 420),

    # master_n drives the slave gate, open while CLK is high
    pmos("P9", "master_n", "master", "VDD", 1120), nmos("N9", "master_n", "master", "VSS", 740),
    pmos("P10", "slave", "clk_n", "master_n", 1120), nmos("N10", "slave", "clk_p", "master_n", 740),

    # slave keeper while CLK is low: slave_n = NAND(slave, SET_B)
    pmos("P11", "slave_fp", "slave_n", "VDD", 420), pmos("P12", "slave", "clk_p", "slave_fp", 420),
    nmos("N11", "slave", "clk_n", "slave_fn", 420), nmos("N12", "slave_fn", "slave_n", "VSS", 420),
    pmos("P13", "slave_n", "slave", "VDD", 420), pmos("P14", "slave_n", "SET_B", "VDD", 420),
    nmos("N13", "slave_n", "slave", "slave_s", 420), nmos("N14", "slave_s", "SET_B", "VSS", 420),

    # outputs
    pmos("P15", "Q", "slave", "VDD", 1120), nmos("N15", "Q", "slave", "VSS", 740),
    pmos("P16", "q_n_pre", "slave", "VDD", 420), nmos("N16", "q_n_pre", "slave", "VSS", 420),
    pmos("P17", "Q_N", "q_n_pre", "VDD", 1120), nmos("N17", "Q_N", "q_n_pre", "VSS", 740),
]

# The two gates that pass the master's state (P5 over N5, P7 over N6) are split
# columns, so d_in, master and master_fp share diffusion in both rows and the
# cell needs three breaks. route_seed 1 is the closing seed whose layout routes
# in the central block; seeds 7 and 0 are as fast but stalled its detailed
# router beside D and CLK (doc/cells/apt_dfsbp_1.rst).
spare = (None, None)
columns = [
    spare, ("P2", "N2"), ("P0", "N0"), ("P4", "N4"), ("P3", "N3"), ("P5", "N5"), ("P7", "N6"), ("P6", "N7"),
    ("P8", "N8"), spare, ("P9", "N9"), ("P1", "N1"), spare, ("P12", "N10"), ("P10", "N11"), spare,
    ("P11", "N12"), ("P14", "N14"), ("P13", "N13"), ("P15", "N15"), ("P16", "N16"), ("P17", "N17"),
]

cell = Cell(
    name="apt_dfsbp_1",
    ports=["Q", "Q_N", "CLK", "D", "SET_B", "VDD", "VSS"],
    directions={"Q": "output", "Q_N": "output", "CLK": "input", "D": "input", "SET_B": "input",
                "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=columns,
    function="Q <= D on the rising edge of CLK; Q = 1 while SET_B = 0; Q_N = !Q",
    notes={"nearest_kit_cell": "sg13g2_dfrbp_1"},
    route_seed=1,
)
