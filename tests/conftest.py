import importlib.util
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
