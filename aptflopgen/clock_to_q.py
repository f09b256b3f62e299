"""CLK to Q of an extracted flop in one plain ngspice transient at tt."""

from pathlib import Path

from . import ngspice

VDD = 1.2
SLEW_NS = 0.1
LOAD_FF = 20
RISES = (2.0, 6.0, 10.0)
EDGES = ("rise", "fall")


def pwl(points):
    return " ".join(f"{time:.6g}n {level * VDD:g}" for time, level in points)


def deck(cell, netlist, holds):
    """Clock edges at 2, 6 and 10 ns, with D low, high and low before them, so Q rises at 6 ns and falls at 10 ns.
    holds gives the level of every other input."""
    ports, _ = ngspice.subcircuit(netlist, cell)
    ramp = SLEW_NS / 0.6
    clock = [(0, 0)]
    for rise in RISES:
        clock += [(rise - ramp / 2, 0), (rise + ramp / 2, 1), (rise + 2 - ramp / 2, 1), (rise + 2 + ramp / 2, 0)]
    data = [(0, 0), (4.0, 0), (4.05, 1), (8.0, 1), (8.05, 0)]
    middle = VDD / 2
    lines = [f"* {cell} CLK to Q at tt, {SLEW_NS * 1e3:g} ps clock slew, {LOAD_FF} fF on Q and Q_N",
             ".lib cornerMOSlv.lib mos_tt", f".include {Path(netlist).resolve()}", ".temp 25", "",
             f"Vvdd vdd 0 {VDD}", "Vvss vss 0 0", f"Vclk clk 0 PWL({pwl(clock)})", f"Vd d 0 PWL({pwl(data)})"]
    lines += [f"V{pin.lower()} {pin.lower()} 0 {level * VDD:g}" for pin, level in holds.items()]
    lines += [f"X1 {' '.join(pin.lower() for pin in ports)} {cell}", f"Cq q 0 {LOAD_FF}f", f"Cq_n q_n 0 {LOAD_FF}f", "",
              ".tran 1p 12n 0 1p",
              f".meas tran clock_rise TRIG v(clk) VAL={middle} TD=5n RISE=1 TARG v(q) VAL={middle} TD=5n RISE=1",
              f".meas tran clock_fall TRIG v(clk) VAL={middle} TD=9n RISE=1 TARG v(q) VAL={middle} TD=9n FALL=1",
              ".end", ""]
    return "\n".join(lines)


def holds(flop):
    """Levels of a timelines.Flop's other inputs: the forcing pin released and the enable taking D."""
    found = {}
    if flop.force:
        found[flop.force] = 1
    if flop.enable:
        found[flop.enable] = 1
    return found


def measure(cell, netlist, folder, levels):
    """CLK to Q of both edges in ps; a missing netlist or a failed measure raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "clock_to_q.spice"
    path.write_text(deck(cell, netlist, levels))
    measured = ngspice.run(path).measures
    return {edge: measured[f"clock_{edge}"] * 1e12 for edge in EDGES}
