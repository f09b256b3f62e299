"""Positive-edge D flop with asynchronous active-low set, Q and Q_N."""

from aptflopgen.netlist import Cell, nmos, pmos

# The master is a transmission gate into a clocked-inverter loop, the slave a
# transmission gate into a clocked NAND loop. SET_B forces master_n through the
# master NAND and pulls slave up directly, so Q rises whatever CLK does.
devices = [
    # clock buffers
    pmos("P0", "clk_n", "CLK", "VDD", 1120), nmos("N0", "clk_n", "CLK", "VSS", 740),
    pmos("P1", "clk_p", "clk_n", "VDD", 1120), nmos("N1", "clk_p", "clk_n", "VSS", 740),

    # data inverter and master gate, open while CLK is low
    pmos("P2", "d_n", "D", "VDD", 420), nmos("N2", "d_n", "D", "VSS", 420),
    pmos("P3", "master", "clk_p", "d_n", 420), nmos("N3", "master", "clk_n", "d_n", 420),

    # master keeper, driving while CLK is high
    pmos("P4", "master", "clk_n", "master_fp", 420), pmos("P5", "master_fp", "master_n", "VDD", 420),
    nmos("N4", "master", "clk_p", "master_fn", 420), nmos("N5", "master_fn", "master_n", "VSS", 420),

    # master_n = NAND(master, SET_B)
    pmos("P6", "master_n", "master", "VDD", 1000), pmos("P7", "master_n", "SET_B", "VDD", 420),
    nmos("N6", "master_n", "master", "master_sn", 740), nmos("N7", "master_sn", "SET_B", "VSS", 740),

    # slave gate, open while CLK is high
    pmos("P8", "slave", "clk_n", "master_n", 1000), nmos("N8", "slave", "clk_p", "master_n", 600),

    # slave keeper: slave = NAND(slave_n, SET_B) while CLK is low
    pmos("P9", "slave_n", "slave", "VDD", 420), nmos("N9", "slave_n", "slave", "VSS", 420),
    pmos("P10", "slave", "SET_B", "VDD", 420),
    pmos("P11", "slave", "clk_p", "slave_fp", 420), pmos("P12", "slave_fp", "slave_n", "VDD", 420),
    nmos("N10", "slave", "clk_n", "slave_f1", 420), nmos("N11", "slave_f1", "slave_n", "slave_f2", 420),
    nmos("N12", "slave_f2", "SET_B", "VSS", 420),

    # outputs
    pmos("P13", "Q_N", "slave", "VDD", 1120), nmos("N13", "Q_N", "slave", "VSS", 740),
    pmos("P14", "q_pre", "slave", "VDD", 1120), nmos("N14", "q_pre", "slave", "VSS", 740),
    pmos("P15", "Q", "q_pre", "VDD", 1120), nmos("N15", "Q", "q_pre", "VSS", 740),
]

# Every column is a full gate (one poly line and one contact for its PMOS and
# NMOS), which costs seven diffusion breaks against three for split gates but
# leaves the router far fewer contacts to place. The spare slot at the left
# edge gives the CLK pin's Via1 landing and the two clock nets room there: with
# it placed after P12 instead, the router closed for one of six seeds of its net
# order, and with it here for eight of eight. The spare before P8 gives the
# master-to-slave crossing room.
spare = (None, None)
columns = [
    spare, ("P0", "N0"), ("P1", "N1"), ("P2", "N2"), ("P3", "N4"), ("P4", "N3"), ("P5", "N5"), ("P6", "N6"), ("P7", "N7"),
    spare, ("P8", "N10"), ("P11", "N8"), ("P12", "N11"), ("P10", "N12"), ("P9", "N9"), ("P13", "N13"),
    ("P14", "N14"), ("P15", "N15"),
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
)
