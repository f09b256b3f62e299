import argparse
import importlib
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from aptflopgen import build

from conftest import ROOT

COMMANDS = ("build", "seeds", "characterize", "verilog", "datasheet", "pair", "block", "cycles", "benchmark")


def run_command(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "aptflopgen", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def usage():
    run = run_command(ROOT, "help")
    assert run.returncode == 0, run.stderr
    return run.stdout


def parsers():
    """(command, parser) of every command and of every block subcommand."""
    found = []
    for name in COMMANDS:
        parser = importlib.import_module(f"aptflopgen.{name}").parser()
        found.append((name, parser))
        for action in parser._actions:
            if isinstance(action, argparse._SubParsersAction):
                found += [(f"{name} {sub}", inner) for sub, inner in action.choices.items()]
    return found


def test_python_without_the_packages_says_which_to_use():
    # -S leaves out site-packages, as the machine's own python3 has none of ours
    run = subprocess.run([sys.executable, "-S", "-m", "aptflopgen", "build", "apt_dfsbp_1"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.fullmatch(rf"aptflopgen: {re.escape(sys.executable)} has no module (gdstk|numpy|liberty); "
                        r"run make once to set up \.venv, then \.venv/bin/python -m aptflopgen \(README, section Set-up\)",
                        lines[0])


@pytest.mark.parametrize("word", ["help", "--help", "-h"])
def test_help_goes_to_stdout(tmp_path, word):
    run = run_command(tmp_path, word)
    assert run.returncode == 0
    assert run.stderr == ""
    assert run.stdout.startswith("usage: python -m aptflopgen COMMAND")


@pytest.mark.parametrize("words", [[], ["frob"]])
def test_unknown_command_fails_on_stderr(tmp_path, words):
    run = run_command(tmp_path, *words)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "usage: python -m aptflopgen COMMAND" in run.stderr
    assert ("aptflopgen: no command frob" in run.stderr) == bool(words)


def usage_lines(text, command):
    """The usage lines of one command, its continuation lines joined."""
    lines, current = [], None
    for line in text.splitlines():
        if line.strip().startswith("python -m aptflopgen "):
            current = line.strip().removeprefix("python -m aptflopgen ")
            lines.append(current)
        elif current is not None and line.startswith(" " * 20) and line.strip().startswith("["):
            lines[-1] += " " + line.strip()
    return [line for line in lines if line == command or line.startswith(command + " ")]


def test_usage_lists_every_option_of_every_command():
    text = usage()
    for command, parser in parsers():
        if any(isinstance(action, argparse._SubParsersAction) for action in parser._actions):
            continue
        lines = usage_lines(text, command)
        assert lines, f"USAGE has no line for {command}"
        for action in parser._actions:
            for option in action.option_strings:
                if option.startswith("--") and option != "--help":
                    assert any(re.search(rf"{option}\b", line) for line in lines), f"{command} {option}"


def test_usage_lists_what_the_makefile_runs():
    text = usage()
    makefile = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    calls = re.findall(r"-m aptflopgen (\w+)((?: [^;|&\n]*)?)", makefile)
    assert len(calls) >= 8
    for command, rest in calls:
        words = rest.split()
        name = f"{command} {words[0]}" if command == "block" else command
        lines = usage_lines(text, name)
        assert lines, f"the Makefile runs {name}, which USAGE leaves out"
        for option in (word for word in words if word.startswith("--")):
            assert any(re.search(rf"{option}\b", line) for line in lines), f"{name} {option}"


def test_every_option_says_what_it_takes():
    for command, parser in parsers():
        assert parser.description or " " in command, f"{command} has no description"
        for action in parser._actions:
            if isinstance(action, argparse._HelpAction):
                continue
            assert action.help, f"{command} {action.option_strings or action.dest} has no help"


@pytest.mark.parametrize("command", COMMANDS)
def test_command_help_exits_0(tmp_path, command):
    run = run_command(tmp_path, command, "--help")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith(f"usage: python -m aptflopgen {command}")


@pytest.mark.parametrize("arguments, message", [
    (["seeds", "--jobs", "0"], "argument --jobs: 0 is under 1"),
    (["characterize", "apt_dfsbp_1", "--corner", "tt", "--jobs", "-2"], "argument --jobs: -2 is under 1"),
    (["build", "latch_master", "--seed", "-1", "--out", "trial"], "argument --seed: -1 is under 0"),
    (["seeds", "--seeds", "two"], "argument --seeds: 'two' is not a whole number"),
])
def test_counts_are_whole_and_in_range(tmp_path, arguments, message):
    run = run_command(tmp_path, *arguments)
    assert run.returncode == 2
    assert message in run.stderr
    assert not list(tmp_path.iterdir())


def test_build_prints_progress_on_stderr(tmp_path, kit_rules):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests/cases/latch_master.py", tmp_path / "cells")
    run = run_command(tmp_path, "build", "latch_master", "--seed", "0", "--out", "trial")
    assert run.returncode == 0, run.stderr
    rounds = int(re.search(r"routing_rounds\s+(\d+)", run.stdout).group(1))
    assert rounds >= 20
    lines = run.stderr.splitlines()
    assert len(lines) == rounds // 10
    for count, line in enumerate(lines, 1):
        assert re.fullmatch(rf"latch_master: routing round {10 * count}, [1-9]\d* nets in conflict", line)
    assert "routing round" not in run.stdout
    assert run.stdout.startswith("latch_master\n")

    # the same build without progress writes the same files
    quiet = tmp_path / "quiet"
    build.build_cell(tmp_path, build.describe(tmp_path, "latch_master"), kit_rules, 0, quiet)
    for folder in ("gds", "cdl", "lef"):
        name = f"latch_master.{folder}"
        assert (tmp_path / "trial" / folder / name).read_bytes() == (quiet / folder / name).read_bytes()
    reports = [json.loads((folder / "report/latch_master.json").read_text()) for folder in (tmp_path / "trial", quiet)]
    assert [report.pop("route_cpu_s") > 0 for report in reports] == [True, True]
    assert reports[0] == reports[1]


# make block in a copy of the project, so that its checks are tried on a build/block of their own

@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv/installed").touch()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/central.toml", tmp_path / "signoff")
    for folder in ("cells", "lef", "lib", "block"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    cells = subprocess.run([sys.executable, "-m", "aptflopgen", "block", "list", "signoff/central.toml"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    (tmp_path / "build/gds").mkdir(parents=True)
    for cell in cells:
        (tmp_path / "build/gds" / f"{cell}.gds").write_text("built before")
    (tmp_path / "build/block").mkdir()
    (tmp_path / "build/block/6_final.gds").write_text("routed before")
    return tmp_path


def make_block(folder, *assignments, target="block"):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run(["make", "--no-print-directory", target, f"PYTHON={sys.executable}", *assignments],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("target", ["block", "block-kit"])
@pytest.mark.parametrize("assignments, message", [
    ((), "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"),
    (("FLOW_HOME=",), "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"),
    (("FLOW_HOME=/nonexistent/flow",), "FLOW_HOME is /nonexistent/flow, which holds no Makefile of "
                                       "OpenROAD-flow-scripts"),
])
def test_block_without_the_flow_keeps_the_last_block(project, target, assignments, message):
    folder = "build/block" if target == "block" else "build/block-kit"
    (project / folder).mkdir(exist_ok=True)
    (project / folder / "6_final.gds").write_text("routed before")
    run = make_block(project, *assignments, target=target)
    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert message in lines[0]
    assert (project / folder / "6_final.gds").read_text() == "routed before"


def test_block_with_an_undescribed_cell_stops_at_once(project):
    config = project / "signoff/central.toml"
    text = config.read_text()
    listed = re.search(r"^cells = \[(.*)\]$", text, re.M)
    config.write_text(text.replace(listed.group(0), f'cells = [{listed.group(1)}, "nocell"]'))
    run = make_block(project, f"FLOW_HOME={os.environ['FLOW_HOME']}")
    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert "signoff/central.toml lists nocell, and there is no description cells/nocell.py" in lines[0]
    assert (project / "build/block/6_final.gds").read_text() == "routed before"
    for command in (["list"], ["verilog", "--out", "top.v"], ["cells"]):
        run = run_command(project, "block", *command, "signoff/central.toml",
                          *(["netlist.v"] if command == ["cells"] else []))
        assert run.returncode == 1
        assert run.stderr == ("aptflopgen: signoff/central.toml lists nocell, and there is no description "
                              "cells/nocell.py\n")
    assert not (project / "top.v").exists()


def test_block_without_a_built_cell_keeps_the_last_block(project):
    gds = sorted((project / "build/gds").iterdir())[0]
    gds.unlink()
    run = make_block(project, f"FLOW_HOME={os.environ['FLOW_HOME']}")
    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert f"build/gds/{gds.name} is missing; make cells builds the GDS" in lines[0]
    assert (project / "build/block/6_final.gds").read_text() == "routed before"
