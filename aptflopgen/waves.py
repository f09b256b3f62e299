"""Input edges, ngspice transients written out with wrdata, and what is read off them."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from .ngspice import SimulationError

# kit Liberty thresholds
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SLEW_SPAN = SLEW_HIGH - SLEW_LOW

# transient accuracy, (largest step in ps, options), each checked against a 1 ps step by the benchmark
FINE = (50, "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.2")
# a heavy load's slow edges take a longer step
FINE_STEP_PER_PF = 500
COARSE = (300, "klu method=gear reltol=2e-3 chgtol=1e-16 trtol=1")
REFERENCE = (1, "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.2")


class WaveError(Exception):
    pass


def ramp(slew):
    return slew / SLEW_SPAN


@dataclass
class Stimulus:
    """Straight-ramp edges on each input, each placed by its 50 % time in ns."""

    vdd: float
    start: dict
    edges: dict = field(default_factory=dict)

    def edge(self, pin, level, middle, slew):
        if pin not in self.start:
            raise WaveError(f"no input {pin}")
        span = ramp(slew)
        begin, end = middle - span / 2, middle + span / 2
        if begin < 0:
            raise WaveError(f"{pin} edge at {middle:.4g} ns starts before time zero")
        edges = self.edges.setdefault(pin, [])
        previous = edges[-1] if edges else None
        if previous is not None and begin < previous[1]:
            raise WaveError(f"{pin} edge at {middle:.4g} ns overlaps the one before it")
        last = previous[3] if previous else self.start[pin]
        if level == last:
            raise WaveError(f"{pin} is already at {level} at {middle:.4g} ns")
        edges.append((begin, end, last, level))
        return end

    def level(self, pin, time):
        level = self.start[pin]
        for begin, _, _, after in self.edges.get(pin, []):
            if begin <= time:
                level = after
        return level

    def pwl(self, pin, seconds=False):
        points = [(0.0, self.start[pin])]
        for begin, end, before, after in self.edges.get(pin, []):
            points += [(begin, before), (end, after)]
        if seconds:
            return " ".join(f"{time * 1e-9:.9g} {level * self.vdd:.6g}" for time, level in points)
        return " ".join(f"{time:.6f}n {level * self.vdd:.6g}" for time, level in points)


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    volts: dict
    amps: dict

    def crossing(self, pin, fraction, rising, after, before=None, vdd=None):
        """First time in [after, before] that the pin crosses the fraction of the swing in that sense."""
        volts = self.volts[pin.lower()]
        level = fraction * vdd
        # the sample intervals that reach into the window, the outer two included
        low = max(int(np.searchsorted(self.time, after, side="right")) - 1, 0)
        high = len(self.time) if before is None else min(int(np.searchsorted(self.time, before)) + 1, len(self.time))
        if high - low < 2:
            return None
        segment, times = volts[low:high], self.time[low:high]
        above = segment >= level
        if rising:
            hits = np.nonzero(~above[:-1] & above[1:])[0]
        else:
            hits = np.nonzero(above[:-1] & ~above[1:])[0]
        for hit in hits:
            t0, t1, v0, v1 = times[hit], times[hit + 1], segment[hit], segment[hit + 1]
            moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if moment >= after and (before is None or moment <= before):
                return float(moment)
        return None

    def value(self, pin, time):
        return float(np.interp(time, self.time, self.volts[pin.lower()]))

    def span(self, pin, begin, end):
        """Least and greatest voltage in [begin, end]."""
        low, high = np.searchsorted(self.time, begin), np.searchsorted(self.time, end, side="right")
        volts = self.volts[pin.lower()][low:high]
        if volts.size == 0:
            raise WaveError(f"no points of {pin} between {begin:.4g} and {end:.4g} ns")
        return float(volts.min()), float(volts.max())

    def charge(self, source, begin, end):
        """Charge in pC that a source delivers into the circuit over [begin, end] ns."""
        low, high = np.searchsorted(self.time, begin), np.searchsorted(self.time, end, side="right")
        times = np.concatenate([[begin], self.time[low:high], [end]])
        amps = np.interp(times, self.time, self.amps[source.lower()])
        # ngspice counts source current from + to - inside the source
        return float(-np.trapezoid(amps, times) * 1e-9 * 1e12)


def read(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} is missing")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    expected = ["time"] + columns
    if [word.lower() for word in head] != [word.lower() for word in expected]:
        raise SimulationError(f"{path.name} has columns {' '.join(head)}, not {' '.join(expected)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(expected) for row in rows):
        raise SimulationError(f"{path.name} has a row that is not {len(expected)} columns long")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SimulationError(f"{path.name} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise SimulationError(f"{path.name} has no table of {len(expected)} columns")
    if not np.isfinite(data).all():
        raise SimulationError(f"{path.name} holds a value that is not finite")
    time = data[:, 0] * 1e9
    if (np.diff(time) < 0).any():
        raise SimulationError(f"{path.name} goes back in time")
    volts, amps = {}, {}
    for name, values in zip(columns, data[:, 1:].T):
        inner = name.lower()[2:-1]
        (volts if name.lower().startswith("v(") else amps)[inner] = values
    return Waves(time, volts, amps)


def wave_file(run):
    return "wave.txt" if run == 0 else f"wave{run}.txt"


def deck(title, corner, netlist, cell, ports, runs, options, inner=()):
    """Transients of the cell in one ngspice session, each writing every port voltage and source current.

    runs is a list of (stimulus, loads, length, largest step in ps); the later ones alter the sources and
    loads of the first.
    """
    first, loads, _, _ = runs[0]
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.models}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f".option {options}",
        "",
    ]
    sources, loaded = [], []
    for pin in ports:
        node = pin.lower()
        if pin in ("VDD", "VSS"):
            lines.append(f"V{node} {node} 0 {corner.vdd if pin == 'VDD' else 0:g}")
            sources.append(node)
        elif pin in first.start:
            lines.append(f"V{node} {node} 0 PWL({first.pwl(pin)})")
            sources.append(node)
        elif pin in loads:
            lines.append(f"C{node} {node} 0 {loads[pin]:.6g}p")
            loaded.append(pin)
        else:
            raise WaveError(f"{cell} port {pin} is neither driven nor loaded")
    lines += ["", f"X1 {' '.join(pin.lower() for pin in ports)} {cell}", ""]

    columns = [f"v({pin.lower()})" for pin in ports if pin not in ("VDD", "VSS")]
    columns += [f"i(v{node})" for node in sources]
    columns += [f"v(x1.{node})" for node in inner]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for run, (stimulus, loads, length, step_ps) in enumerate(runs):
        if set(stimulus.start) != set(first.start) or set(loads) != set(loaded):
            raise WaveError(f"run {run} drives or loads other pins than the first")
        if run:
            for pin in stimulus.start:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {stimulus.pwl(pin, seconds=True)} ]")
            for pin in loaded:
                lines.append(f"alter c{pin.lower()} = {loads[pin] * 1e-12:.6g}")
        lines += [
            f"tran {step_ps / 10:g}p {length:.6f}n 0 {step_ps:g}p",
            f"wrdata {wave_file(run)} {' '.join(columns)}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), columns


def simulate(folder, text, columns, program="ngspice", count=1):
    """The waves of each run of a deck, and the CPU seconds of the whole session."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("wave*.txt"):
        old.unlink()
    path = folder / "transient.spice"
    path.write_text(text)
    run = ngspice.run(path, program)
    return [read(folder / wave_file(number), columns) for number in range(count)], run.cpu_seconds


def inner_nodes(netlist, cell):
    """Nets of the cell's subcircuit that are not its ports."""
    ports, body = ngspice.subcircuit(netlist, cell)
    nets = []
    for line in body:
        words = line.split()
        if words and words[0][0].lower() in "xm":
            nets += words[1:5]
        elif words and words[0][0].lower() in "cr":
            nets += words[1:3]
    known = {port.lower() for port in ports} | {"0"}
    return sorted({net.lower() for net in nets} - known)
