"""Made-up characteriser results of a flop with a preset and one with a clear, at tt and ss."""

SLEW = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOAD = [0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINT = [0.0186, 1.263, 2.5074]

CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25},
    "ss": {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125},
}
SLOWER = {"tt": 1.0, "ss": 1.5}

# CLK, D, force pin, Q and pW at tt; the force pin low holds the forced level
STATES = ((0, 0, 0, None, 480.0), (0, 0, 1, 0, 505.5), (1, 1, 1, 1, 612.25), (0, 1, 1, 0, 560.0))


def grid(base, per_slew, per_load, rows=SLEW, columns=LOAD):
    """Values growing with both indices, rounded as a characteriser would."""
    return [[round(base + per_slew * row + per_load * column + 0.01 * row * column, 6) for column in columns]
            for row in rows]


def line(base, per_slew):
    return [round(base + per_slew * slew, 6) for slew in CONSTRAINT]


def when(force, clock, data, level, q):
    words = [("" if clock else "!") + "CLK", ("" if data else "!") + "D", ("" if level else "!") + force,
             ("" if q else "!") + "Q", ("!" if q else "") + "Q_N"]
    return "&".join(words)


# made-up energies of the input edges by state, as the characteriser books them: an edge that moves Q is 0
CLOCK_POWER = (("D&{f}&Q", 0.00999, 0.01456), ("!D&{f}&!Q", 0.01011, 0.01402), ("D&{f}&!Q", 0.0, 0.0261),
               ("!D&{f}&Q", 0.0, 0.0255), ("D&!{f}", 0.0095, 0.013), ("!D&!{f}", 0.0094, 0.0131))
DATA_POWER = (("CLK&{f}&Q", 0.00301, 0.00552), ("CLK&{f}&!Q", 0.00305, 0.0056), ("!CLK&{f}&Q", 0.014, 0.0156),
              ("!CLK&{f}&!Q", 0.0142, 0.0155), ("CLK&!{f}", 0.0012, 0.0029), ("!CLK&!{f}", 0.0014, 0.0028))


def input_power(force, forced):
    entries = [{"pin": pin, "when": when.format(f=force), "rise_power": rise, "fall_power": fall}
               for pin, table in (("CLK", CLOCK_POWER), ("D", DATA_POWER)) for when, rise, fall in table]
    held, other = ("Q", "!Q") if forced else ("!Q", "Q")
    entries += [{"pin": force, "when": held, "rise_power": -0.00192, "fall_power": 0.00193},
                {"pin": force, "when": other, "rise_power": 0.0, "fall_power": 0.0}]
    return entries


def result(cell, corner, force="SET_B", forced=1, area=50.8032, speed=1.0):
    """A flop whose force pin, active low, sets Q to forced; speed scales the base of each delay table."""
    scale = SLOWER[corner] * speed
    q_kind, q_n_kind = ("preset", "clear") if forced else ("clear", "preset")
    q_edge, q_n_edge = ("rise", "fall") if forced else ("fall", "rise")
    leakage = [{"when": when(force, clock, data, level, forced if level == 0 else q),
                "value": round(value * (1 if corner == "tt" else 5), 3)}
               for clock, data, level, q, value in STATES]
    return {
        "cell": cell,
        "corner": dict(CORNERS[corner]),
        "area": area,
        "index": {"slew": list(SLEW), "load": list(LOAD), "constraint": list(CONSTRAINT)},
        "ff": {"state": "IQ", "state_n": "IQN", "clocked_on": "CLK", "next_state": "D",
               "clear": None if forced else f"!{force}", "preset": f"!{force}" if forced else None},
        "pins": {
            "CLK": {"direction": "input", "clock": True, "capacitance": 0.00314,
                    "rise_capacitance": 0.00312, "fall_capacitance": 0.00316},
            "D": {"direction": "input", "capacitance": 0.00175, "rise_capacitance": 0.00174,
                  "fall_capacitance": 0.00176},
            force: {"direction": "input", "capacitance": 0.00345, "rise_capacitance": 0.00344,
                    "fall_capacitance": 0.00346},
            "Q": {"direction": "output", "function": "IQ", "max_capacitance": 0.3, "min_capacitance": 0.001},
            "Q_N": {"direction": "output", "function": "IQN", "max_capacitance": 0.3, "min_capacitance": 0.001},
        },
        "leakage": leakage,
        "cell_leakage": round(sum(entry["value"] for entry in leakage) / len(leakage), 3),
        "delays": [
            {"pin": "Q", "related": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "cell_rise": grid(0.2 * scale, 0.06, 2.75), "rise_transition": grid(0.02 * scale, 0.02, 5.6),
             "cell_fall": grid(0.21 * scale, 0.055, 1.9), "fall_transition": grid(0.018 * scale, 0.018, 3.9)},
            {"pin": "Q", "related": force, "timing_type": q_kind, "timing_sense": "negative_unate" if forced else "positive_unate",
             f"cell_{q_edge}": grid(0.22 * scale, 0.09, 1.95), f"{q_edge}_transition": grid(0.026, 0.02, 3.85)},
            {"pin": "Q_N", "related": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "cell_rise": grid(0.18 * scale, 0.061, 2.8), "rise_transition": grid(0.034 * scale, 0.021, 5.5),
             "cell_fall": grid(0.17 * scale, 0.057, 1.85), "fall_transition": grid(0.033 * scale, 0.019, 3.95)},
            {"pin": "Q_N", "related": force, "timing_type": q_n_kind,
             "timing_sense": "positive_unate" if forced else "negative_unate",
             f"cell_{q_n_edge}": grid(0.17 * scale, 0.088, 2.7), f"{q_n_edge}_transition": grid(0.04, 0.022, 5.45)},
        ],
        "constraints": [
            {"pin": "D", "related": "CLK", "timing_type": "setup_rising",
             "rise_constraint": grid(0.088 * scale, 0.12, -0.03, CONSTRAINT, CONSTRAINT),
             "fall_constraint": grid(0.151 * scale, 0.15, -0.04, CONSTRAINT, CONSTRAINT)},
            {"pin": "D", "related": "CLK", "timing_type": "hold_rising",
             "rise_constraint": grid(-0.021, -0.05, 0.04, CONSTRAINT, CONSTRAINT),
             "fall_constraint": grid(-0.012, -0.07, 0.06, CONSTRAINT, CONSTRAINT)},
            {"pin": force, "related": "CLK", "timing_type": "recovery_rising",
             "rise_constraint": grid(0.003, 0.1, -0.02, CONSTRAINT, CONSTRAINT)},
            {"pin": force, "related": "CLK", "timing_type": "removal_rising",
             "rise_constraint": grid(0.037, -0.04, 0.05, CONSTRAINT, CONSTRAINT)},
        ],
        "pulse_widths": [
            {"pin": "CLK", "rise_constraint": line(0.12 * scale, 1.6), "fall_constraint": line(0.18 * scale, 1.6)},
            {"pin": force, "fall_constraint": line(0.14 * scale, 1.6)},
        ],
        "power": [
            {"pin": "Q", "related": "CLK", "rise_power": grid(0.0137, 0.0011, 0.0004),
             "fall_power": grid(0.0143, 0.0012, -0.0003)},
            {"pin": "Q", "related": force, f"{q_edge}_power": grid(0.0105, 0.0009, -0.0002)},
            {"pin": "Q_N", "related": "CLK", "rise_power": grid(0.0142, 0.001, 0.0005),
             "fall_power": grid(0.0138, 0.0013, -0.0002)},
            {"pin": "Q_N", "related": force, f"{q_n_edge}_power": grid(0.0105, 0.001, 0.0003)},
            *input_power(force, forced),
        ],
    }
