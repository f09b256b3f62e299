import json
import os
import re
import shutil
import subprocess
import sys

import gdstk
import pytest

from aptflopgen import build

from conftest import ROOT, load


@pytest.fixture(scope="module")
def latch_built(tmp_path_factory, kit_rules):
    root = tmp_path_factory.mktemp("root")
    cell = load(ROOT / "tests/cases/latch_master.py")
    for folder in ("cdl", "lef"):
        (root / folder).mkdir()
        (root / folder / f"{cell.name}.{folder}").write_text("committed")
    build.build_cell(root, cell, kit_rules)
    return root, cell.name


def test_committed_views_are_left_alone(latch_built):
    root, name = latch_built
    for folder in ("cdl", "lef"):
        assert (root / folder / f"{name}.{folder}").read_text() == "committed"
        assert (root / "build" / folder / f"{name}.{folder}").read_text().startswith(("*", "#"))


def test_metal2_area_equals_the_gds(latch_built, kit_rules):
    root, name = latch_built
    report = json.loads((root / "build/report" / f"{name}.json").read_text())
    library = gdstk.read_gds(str(root / "build/gds" / f"{name}.gds"))
    layer, datatype = kit_rules.layers["metal2"]
    shapes = [polygon for polygon in library.top_level()[0].polygons
              if (polygon.layer, polygon.datatype) == (layer, datatype)]
    drawn = sum(polygon.area() for polygon in gdstk.boolean(shapes, [], "or"))
    assert drawn > 0
    assert report["metal2_um2"] == pytest.approx(drawn, abs=1e-6)
    assert report["metal2_um2"] == pytest.approx(report["metal2_horizontal_um2"] + report["metal2_vertical_um2"])


def test_failed_build_leaves_no_built_copies(tmp_path, kit_rules):
    cell = load(ROOT / "tests/cases/split_no_pair.py")
    for folder, suffix in (("cdl", "cdl"), ("lef", "lef"), ("gds", "gds")):
        stale = tmp_path / "build" / folder / f"{cell.name}.{suffix}"
        stale.parent.mkdir(parents=True)
        stale.write_text("stale")
    with pytest.raises(build.FAILURES):
        build.build_cell(tmp_path, cell, kit_rules)
    assert not [path for folder in ("lef", "gds") for path in (tmp_path / "build" / folder).iterdir()]
    assert "stale" not in (tmp_path / "build/cdl" / f"{cell.name}.cdl").read_text()


@pytest.mark.parametrize("name, message", [
    ("garbled_cell", r"^aptflopgen: cells/garbled_cell\.py is not valid Python: line 5: "),
    ("unknown_name", r"^aptflopgen: cells/unknown_name\.py fails to run: NameError: name 'pmos' is not defined"),
    ("negative_width", r"^aptflopgen: cells/negative_width\.py: N0 has a width of -420 nm, "
                       r"and a width must be positive$"),
    ("narrow_device", r"^aptflopgen: cells/narrow_device\.py: N0 is 149 nm wide, under Act\.a \(150 nm\)$"),
])
def test_broken_description_fails_in_one_line(tmp_path, name, message):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests/cases/descriptions" / f"{name}.py", tmp_path / "cells")
    views = [tmp_path / "build" / folder / f"{name}.{folder}" for folder in ("gds", "cdl", "lef")]
    for path in views:
        path.parent.mkdir(parents=True)
        path.write_text("built before")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "aptflopgen", "build", name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.search(message, lines[0])
    assert [path.read_text() for path in views] == ["built before"] * 3


def run_command(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "aptflopgen", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_build_help_prints_the_usage(tmp_path):
    run = run_command(tmp_path, "build", "--help")
    assert run.returncode == 0
    assert run.stdout.startswith("usage: python -m aptflopgen build")
    assert "--seed" in run.stdout and "--out" in run.stdout


def test_seed_without_out_is_refused(tmp_path):
    run = run_command(tmp_path, "build", "latch_master", "--seed", "3")
    assert run.returncode == 2
    assert "--seed needs --out" in run.stderr


def test_build_with_another_seed_leaves_build_alone(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests/cases/latch_master.py", tmp_path / "cells")
    built = tmp_path / "build/gds/latch_master.gds"
    built.parent.mkdir(parents=True)
    built.write_text("built before")
    run = run_command(tmp_path, "build", "latch_master", "--seed", "3", "--out", "trial")
    assert run.returncode == 0, run.stderr
    report = json.loads((tmp_path / "trial/report/latch_master.json").read_text())
    assert report["route_seed"] == 3
    assert (tmp_path / "trial/lef/latch_master.lef").is_file()
    assert built.read_text() == "built before"
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["gds"]


def test_seed_table_counts_closed_and_failed_seeds(tmp_path):
    (tmp_path / "cells").mkdir()
    for name in ("latch_master", "split_no_pair"):
        shutil.copy(ROOT / "tests/cases" / f"{name}.py", tmp_path / "cells")
    run = run_command(tmp_path, "seeds", "latch_master", "split_no_pair", "--seeds", "0", "1", "--jobs", "2")
    assert run.returncode == 0, run.stderr
    assert "latch_master: 2 of 2 seeds closed" in run.stdout
    assert "split_no_pair: 0 of 2 seeds closed" in run.stdout
    assert "has no legal pad pair" in run.stdout
    assert "closed for fewer than 4 seeds: split_no_pair" in run.stdout
    lines = run.stderr.splitlines()
    assert len(lines) == 4
    assert [line.split(", ")[-1] for line in lines] == [f"{done} of 4 builds done" for done in range(1, 5)]
    assert sorted(line.split(":")[0] for line in lines) == ["latch_master seed 0", "latch_master seed 1",
                                                            "split_no_pair seed 0", "split_no_pair seed 1"]


def test_seed_table_fails_on_a_missing_description(tmp_path):
    (tmp_path / "cells").mkdir()
    run = run_command(tmp_path, "seeds", "nocell")
    assert run.returncode == 1
    assert "no description cells/nocell.py" in run.stderr


def test_seed_measure_needs_the_cells_pin_roles(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests/cases/latch_master.py", tmp_path / "cells")
    run = run_command(tmp_path, "seeds", "latch_master", "--seeds", "0", "--measure")
    assert run.returncode == 1
    assert run.stderr.strip() == "aptflopgen: latch_master has no pin roles in timelines.FLOPS, which --measure reads"
    assert not (tmp_path / "build").exists()
