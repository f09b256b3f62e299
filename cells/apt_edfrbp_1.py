"""apt_edfrbp_1, a D flop with data enable and asynchronous active-low reset, Q and Q_N."""

from aptflopgen.netlist import Cell, nmos, pmos

# The slave node holds !Q, so Q is one inverter after it and Q_N two, as in
# apt_dfsbp_1. An AOI mux in front of the master takes D while DE = 1 and the
# slave's state otherwise, so the clock is never gated. Reset acts through the
# NAND that drives the slave gate, which holds master_n high whatever the
# master holds, and through P16, which pulls the slave high with its keeper
# cut. The NAND's NMOS are the widest the row allows, because they pull the
# slave low on the way from CLK to a rising Q.
devices = [
    # clock buffers, skewed for the rising CLK: N0 and P1 make clk_n fall and
    # clk_p rise, which open the slave gate, and P0 and N1 act only on the
    # falling CLK
    pmos("P0", "clk_n", "CLK", "VDD", 840), nmos("N0", "clk_n", "CLK", "VSS", 890),
    pmos("P1", "clk_p", "clk_n", "VDD", 1120), nmos("N1", "clk_p", "clk_n", "VSS", 420),

    # enable and data inverters
    pmos("P2", "de_n", "DE", "VDD", 420), nmos("N2", "de_n", "DE", "VSS", 420),
    pmos("P3", "d_n", "D", "VDD", 420), nmos("N3", "d_n", "D", "VSS", 420),

    # d_in = !(DE ? d_n : slave). The D and DE branches are wide, because
    # their two-high stacks charge d_in and its wiring before the clock edge;
    # P5/N5 and P7/N7 share split columns, whose pads leave room for 840 nm
    # over 640 nm but not for 1120 over 640 or 840 over 890. P6 and N6 stay
    # narrow to keep load off the slave.
    pmos("P4", "d_in", "d_n", "mux_p1", 1120), pmos("P5", "mux_p1", "de_n", "VDD", 840),
    pmos("P6", "d_in", "slave", "mux_p2", 420), pmos("P7", "mux_p2", "DE", "VDD", 840),
    nmos("N4", "d_in", "d_n", "mux_n1", 890), nmos("N5", "mux_n1", "DE", "VSS", 640),
    nmos("N6", "d_in", "slave", "mux_n2", 420), nmos("N7", "mux_n2", "de_n", "VSS", 640),

    # master gate, open while CLK is low
    pmos("P8", "master", "clk_p", "d_in", 420), nmos("N8", "master", "clk_n", "d_in", 420),

    # master keeper while CLK is high
    pmos("P9", "master_fp", "master_n", "VDD", 420), pmos("P10", "master", "clk_n", "master_fp", 420),
    nmos("N9", "master", "clk_p", "master_f1", 420), nmos("N10", "master_f1", "master_n", "VSS", 420),

    # master_n = NAND(master, RESET_B) drives the slave gate, open while CLK is high
    pmos("P11", "master_n", "RESET_B", "VDD", 420), pmos("P12", "master_n", "master", "VDD", 1120),
    nmos("N11", "master_n", "master", "master_s", 890), nmos("N12", "master_s", "RESET_B", "VSS", 890),
    pmos("P13", "slave", "clk_n", "master_n", 1120), nmos("N13", "slave", "clk_p", "master_n", 890),

    # slave keeper while CLK is low, cut by RESET_B, and the reset pull-up
    pmos("P14", "slave_fp", "slave_n", "VDD", 420), pmos("P15", "slave", "clk_p", "slave_fp", 420),
    nmos("N14", "slave", "clk_n", "slave_f1", 420), nmos("N15", "slave_f1", "slave_n", "slave_f2", 420),
    nmos("N16", "slave_f2", "RESET_B", "VSS", 420),
    pmos("P16", "slave", "RESET_B", "VDD", 420),

    # outputs
    pmos("P17", "slave_n", "slave", "VDD", 420), nmos("N17", "slave_n", "slave", "VSS", 420),
    pmos("P18", "Q", "slave", "VDD", 1120), nmos("N18", "Q", "slave", "VSS", 740),
    pmos("P19", "Q_N", "slave_n", "VDD", 1120), nmos("N19", "Q_N", "slave_n", "VSS", 740),
]

# The slave gate's halves are too wide to split one column, so P13 and N14
# stand alone over continued diffusion. Of the orders tried, this one with
# eleven spares (38 sites) is the first that closed. route_seed 3 is the
# closing seed with the least worse edge of CLK to Q at tt, and the central
# block routes with it (doc/cells/apt_edfrbp_1.rst).
spare = (None, None)
columns = [
    spare, ("P3", "N3"), spare, ("P5", "N5"), ("P4", "N4"), ("P6", "N6"), ("P7", "N7"), spare, ("P2", "N2"), spare,
    ("P0", "N0"), spare, ("P1", "N1"), spare,
    ("P9", "N10"), spare, ("P10", "N9"), ("P8", "N8"), spare, spare,
    ("P11", "N12"), ("P12", "N11"), spare, ("P13", None), ("P15", "N13"), (None, "N14"), ("P14", "N15"), ("P16", "N16"), spare,
    ("P19", "N19"), ("P17", "N17"), spare, ("P18", "N18"), spare,
]

cell = Cell(
    name="apt_edfrbp_1",
    ports=["Q", "Q_N", "CLK", "D", "DE", "RESET_B", "VDD", "VSS"],
    directions={"Q": "output", "Q_N": "output", "CLK": "input", "D": "input", "DE": "input",
                "RESET_B": "input", "VDD": "power", "VSS": "ground"},
    devices=devices,
    columns=columns,
    function="Q <= D on the rising edge of CLK while DE = 1, Q kept while DE = 0; Q = 0 while RESET_B = 0; "
             "Q_N = !Q",
    notes={"nearest_kit_cell": "sg13g2_dfrbp_1 with sg13g2_mux2_1"},
    route_seed=3,
)
