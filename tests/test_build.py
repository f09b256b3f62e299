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
    ("garbled_cell", r"cells/garbled_cell\.py is not valid Python: line 5: "),
    ("unknown_name", r"cells/unknown_name\.py fails to run: NameError: name 'pmos' is not defined"),
])
def test_broken_description_fails_in_one_line(tmp_path, name, message):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "tests/cases/descriptions" / f"{name}.py", tmp_path / "cells")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "aptflopgen", "build", name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.search(message, lines[0])
    assert not (tmp_path / "build/gds" / f"{name}.gds").exists()
