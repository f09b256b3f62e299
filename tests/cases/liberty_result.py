"""A made-up characteriser result of a flop with a clear, at tt."""

SLEW = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOAD = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINT = [0.0186, 0.51636, 2.5074]

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def grid(base, per_slew, per_load, rows=SLEW, columns=LOAD):
    """Values growing with both indices, rounded as a characteriser would."""
    return [[round(base + per_slew * row + per_load * column + 0.01 * row * column, 6) for column in columns]
            for row in rows]


def line(base, per_slew):
    return [round(base + per_slew * slew, 6) for slew in CONSTRAINT]


def result():
    return {
        "cell": "apt_test_dfrbp_1",
        "corner": dict(TT),
        "area": 52.6176,
        "index": {"slew": list(SLEW), "load": list(LOAD), "constraint": list(CONSTRAINT)},
        "ff": {"state": "IQ", "state_n": "IQN", "clocked_on": "CLK", "next_state": "D",
               "clear": "!RESET_B", "preset": None},
        "pins": {
            "CLK": {"direction": "input", "clock": True, "capacitance": 0.002796,
                    "rise_capacitance": 0.00297, "fall_capacitance": 0.002536},
            "D": {"direction": "input", "capacitance": 0.00155, "rise_capacitance": 0.001417,
                  "fall_capacitance": 0.001682},
            "RESET_B": {"direction": "input", "capacitance": 0.005133, "rise_capacitance": 0.005215,
                        "fall_capacitance": 0.005075},
            "Q": {"direction": "output", "function": "IQ", "max_capacitance": 0.3, "min_capacitance": 0.001},
            "Q_N": {"direction": "output", "function": "IQN", "max_capacitance": 0.3, "min_capacitance": 0.001},
        },
        "leakage": [
            {"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value": 488.1},
            {"when": "CLK&D&RESET_B&Q&!Q_N", "value": 649.09},
            {"when": "!CLK&D&RESET_B&!Q&Q_N", "value": 637.23},
        ],
        "cell_leakage": 567.0,
        "delays": [
            {"pin": "Q", "related": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "cell_rise": grid(0.18, 0.06, 2.75), "rise_transition": grid(0.03, 0.02, 5.6),
             "cell_fall": grid(0.17, 0.055, 1.9), "fall_transition": grid(0.025, 0.018, 3.9)},
            {"pin": "Q", "related": "RESET_B", "timing_type": "clear", "timing_sense": "positive_unate",
             "cell_fall": grid(0.15, 0.09, 1.95), "fall_transition": grid(0.026, 0.02, 3.85)},
            {"pin": "Q_N", "related": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "cell_rise": grid(0.21, 0.061, 2.8), "rise_transition": grid(0.032, 0.021, 5.5),
             "cell_fall": grid(0.2, 0.057, 1.85), "fall_transition": grid(0.027, 0.019, 3.95)},
            {"pin": "Q_N", "related": "RESET_B", "timing_type": "preset", "timing_sense": "negative_unate",
             "cell_rise": grid(0.19, 0.088, 2.7), "rise_transition": grid(0.031, 0.022, 5.45)},
        ],
        "constraints": [
            {"pin": "D", "related": "CLK", "timing_type": "setup_rising",
             "rise_constraint": grid(0.06, 0.12, -0.03, CONSTRAINT, CONSTRAINT),
             "fall_constraint": grid(0.09, 0.15, -0.04, CONSTRAINT, CONSTRAINT)},
            {"pin": "D", "related": "CLK", "timing_type": "hold_rising",
             "rise_constraint": grid(-0.03, -0.05, 0.04, CONSTRAINT, CONSTRAINT),
             "fall_constraint": grid(-0.05, -0.07, 0.06, CONSTRAINT, CONSTRAINT)},
            {"pin": "RESET_B", "related": "CLK", "timing_type": "recovery_rising",
             "rise_constraint": grid(0.02, 0.1, -0.02, CONSTRAINT, CONSTRAINT)},
            {"pin": "RESET_B", "related": "CLK", "timing_type": "removal_rising",
             "rise_constraint": grid(0.01, -0.04, 0.05, CONSTRAINT, CONSTRAINT)},
        ],
        "pulse_widths": [
            {"pin": "CLK", "rise_constraint": line(0.12, 0.31), "fall_constraint": line(0.14, 0.33)},
            {"pin": "RESET_B", "fall_constraint": line(0.16, 0.29)},
        ],
        "power": [
            {"pin": "Q", "related": "CLK", "rise_power": grid(0.0052, 0.0011, 0.0004),
             "fall_power": grid(0.0061, 0.0012, -0.0003)},
            {"pin": "Q", "related": "RESET_B", "fall_power": grid(0.0043, 0.0009, -0.0002)},
            {"pin": "Q_N", "related": "CLK", "rise_power": grid(0.0049, 0.001, 0.0005),
             "fall_power": grid(0.0058, 0.0013, -0.0002)},
            {"pin": "CLK", "when": "D&RESET_B&!Q", "rise_power": 0.0, "fall_power": 0.00247},
            {"pin": "CLK", "when": "!(D&RESET_B&!Q)", "rise_power": 0.00218, "fall_power": 0.00231},
            {"pin": "D", "rise_power": 0.00071, "fall_power": 0.00093},
            {"pin": "RESET_B", "rise_power": 0.00042, "fall_power": 0.00057},
        ],
    }
