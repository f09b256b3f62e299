import importlib.util
import subprocess
from pathlib import Path

import pytest

from aptflopgen import rules

ROOT = Path(__file__).resolve().parent.parent


def load(path, name="cell"):
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return getattr(module, name)


@pytest.fixture(scope="session")
def kit_rules():
    return rules.load()


def extracted_netlist(cell):
    """build/extracted/CELL.spice: a kit cell is extracted here when it is missing, since CI does not build it;
    one of our cells must have been extracted by make libs."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file() and cell.startswith("sg13g2_"):
        done = subprocess.run(["signoff", "extract", "signoff/kitref.toml", cell], cwd=ROOT, capture_output=True,
                              text=True)
        if done.returncode != 0 or not netlist.is_file():
            pytest.fail(f"signoff extract of {cell} failed: {done.stdout}{done.stderr}")
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make libs extracts it")
    return netlist
