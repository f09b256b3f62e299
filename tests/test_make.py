import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

STAMP = ".venv/installed"
SET_UP = ["python3 -m venv .venv", ".venv/bin/python -m pip install --no-cache-dir --quiet -e '.[test]'",
          f"touch {STAMP}"]


def make(folder, *arguments, environment=None):
    # the dry runs expect the default python3, whatever HOST_PYTHON the caller has set
    if environment is None:
        environment = {key: value for key, value in os.environ.items() if key != "HOST_PYTHON"}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True, text=True,
                          timeout=600, env=environment)


def rules(makefile):
    """Each explicit target of the database that make prints, with its prerequisites and recipe."""
    # -q exits 1 for a target out of date and 2 when make fails
    done = make(makefile.parent, "-f", makefile.name, "-pnq")
    if done.returncode not in (0, 1):
        raise ValueError(f"make could not read {makefile}: {done.stderr.strip()}")
    database = done.stdout
    found = {}
    target = None
    for line in database.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        if line.startswith("\t"):
            if target:
                found[target][1].append(line.strip())
            continue
        match = re.fullmatch(r"([A-Za-z][\w.-]*):(?!=)\s*(.*)", line)
        target = match.group(1) if match else None
        if target:
            found[target] = (match.group(2).split(), [])
    if not found:
        raise ValueError(f"make printed no rules for {makefile}")
    return found


def without_venv(makefile):
    """Targets whose recipe runs the package but that do not depend on the stamp of .venv."""
    missing = []
    for target, (needs, recipe) in rules(makefile).items():
        runs_package = any("$(PYTHON)" in line or "route_block" in line for line in recipe)
        if runs_package and "$(VENV)" not in needs and STAMP not in needs:
            missing.append(target)
    return sorted(missing)


def copy_makefile(folder, text=None):
    (folder / "Makefile").write_text(text if text is not None else (ROOT / "Makefile").read_text())
    shutil.copy(ROOT / "pyproject.toml", folder)
    return folder / "Makefile"


def test_every_target_that_runs_the_package_sets_up_venv(tmp_path):
    targets = rules(copy_makefile(tmp_path))
    assert {"cells", "libs", "block", "test", "seeds"} <= set(targets)
    assert without_venv(tmp_path / "Makefile") == []


def test_a_target_without_the_stamp_is_found(tmp_path):
    text = (ROOT / "Makefile").read_text()
    assert "\nseeds: $(VENV)\n" in text
    makefile = copy_makefile(tmp_path, text.replace("\nseeds: $(VENV)\n", "\nseeds:\n"))
    assert without_venv(makefile) == ["seeds"]


def test_a_makefile_make_cannot_read_fails(tmp_path):
    makefile = copy_makefile(tmp_path, "cells: $(VENV\n\t$(PYTHON) -m aptflopgen build\n")
    with pytest.raises(ValueError, match="could not read"):
        rules(makefile)


def test_venv_is_set_up_when_missing(tmp_path):
    copy_makefile(tmp_path)
    lines = make(tmp_path, "-n", "cells").stdout.splitlines()
    assert lines[:3] == SET_UP
    assert lines[3].startswith(".venv/bin/python -m aptflopgen build")


def test_venv_is_set_up_again_after_pyproject_changes(tmp_path):
    copy_makefile(tmp_path)
    (tmp_path / ".venv").mkdir()
    stamp = tmp_path / STAMP
    stamp.touch()
    project = os.stat(tmp_path / "pyproject.toml").st_mtime
    os.utime(stamp, (project + 10, project + 10))
    assert make(tmp_path, "-n", "cells").stdout.splitlines()[0].startswith(".venv/bin/python -m aptflopgen build")
    os.utime(stamp, (project - 10, project - 10))
    assert make(tmp_path, "-n", "cells").stdout.splitlines()[:3] == SET_UP


def test_a_clone_without_venv_builds_with_make_cells(tmp_path):
    # the tracked files of this tree, as a clone has them, with no .venv and no build
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    clone = tmp_path / "clone"
    for name in filter(None, listed.decode().split("\0")):
        if (ROOT / name).is_file():
            (clone / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, clone / name)
    assert not (clone / ".venv").exists()

    home = tmp_path / "home"
    home.mkdir()
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("VIRTUAL_ENV", "PYTHON"))}
    environment["HOME"] = str(home)
    environment["PATH"] = os.pathsep.join(part for part in environment["PATH"].split(os.pathsep)
                                          if not part.startswith(str(ROOT / ".venv")))
    done = make(clone, "cells", "CELLS=apt_dfsbp_1", environment=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (clone / STAMP).is_file()
    assert (clone / "build" / "gds" / "apt_dfsbp_1.gds").is_file()
    assert (clone / "build" / "lef" / "apt_dfsbp_1.lef").read_text() == (ROOT / "lef" / "apt_dfsbp_1.lef").read_text()
