"""One ngspice deck run in batch mode with one thread."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import rules

SPICEINIT = "libs.tech/ngspice/.spiceinit"
ERROR = re.compile(r"^\s*error\b|\bfailed\b|\bfatal\b", re.IGNORECASE)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    measures: dict
    cpu_seconds: float
    log: Path


def spiceinit():
    try:
        source = rules.kit_file(SPICEINIT)
    except rules.RuleError as error:
        raise SimulationError(f"no ngspice set-up of the kit: {error}") from error
    kit = source.parents[2]

    # The kit's lines name the kit as $PDK_ROOT/$PDK, and PDK in the
    # environment may name another kit, so the paths are written out.
    lines = []
    for line in source.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        lines.append(line.replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent)))
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def subcircuit(netlist, cell):
    """(ports, body lines) of one subcircuit of a netlist, with continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"netlist {netlist} is missing; signoff extract writes it "
                              f"(make extracted for our cells, make kit-extracted for the kit's)")
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    for at, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
            for inner in lines[at + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            return words[2:], body
    raise SimulationError(f"netlist {netlist} has no subcircuit {cell}")


def source_path(init):
    folders = []
    for line in init.splitlines():
        if re.match(r"\s*setcs\s+sourcepath\b", line, re.IGNORECASE) and "(" in line:
            inside = line[line.index("(") + 1:line.rindex(")")]
            folders += [Path(word) for word in inside.split() if not word.startswith("$")]
    return folders


def declared(text):
    names = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() in (".meas", ".measure"):
            names.append(words[2].lower())
    return names


def included(text):
    paths = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
            paths.append(words[1].strip("'\""))
    return paths


def measures(text, names):
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")

    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
        if match is None:
            raise SimulationError(f"measure {name} is missing from the ngspice output")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise SimulationError(f"measure {name} reads {match.group(1)!r}, not a number") from None
    return found


def run(deck, program="ngspice"):
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SimulationError(f"deck {deck} is missing")
    executable = shutil.which(program)
    if executable is None:
        raise SimulationError(f"{program} is not on the PATH")

    folder = deck.parent
    init = spiceinit()
    text = deck.read_text()
    search = [folder] + source_path(init)
    for name in included(text):
        path = Path(name)
        if not any((place / path).is_file() for place in search):
            raise SimulationError(f"{deck.name} includes {name}, which is missing")
    (folder / ".spiceinit").write_text(init)

    # CPU time of this child alone, which stays right when a pool runs
    # several decks at once
    log = folder / f"{deck.stem}.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    with log.open("w") as output:
        process = subprocess.Popen([executable, "-b", deck.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime

    output = log.read_text(errors="replace")
    if code != 0:
        reported = [line.strip() for line in output.splitlines() if ERROR.search(line)]
        detail = reported[0] if reported else f"see {log}"
        raise SimulationError(f"ngspice exited with {code} on {deck.name}: {detail}")
    return Run(measures(output, declared(text)), cpu_seconds, log)
