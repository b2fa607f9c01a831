import json
from pathlib import Path

import pytest

from glean import kit
from glean.liberty.header import read_header

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def header():
    return read_header(kit.liberty("tt"))


@pytest.fixture
def cells():
    return json.loads((CASES / "liberty_cells.json").read_text())


@pytest.fixture(scope="session")
def discovered():
    """The discovery of a kit cell, made once for every test that asks for it."""
    from glean import kit
    from glean.recognition import discover

    found = {}

    def get(cell):
        if cell not in found:
            found[cell] = discover(kit.spice_netlist(), cell)
        return found[cell]

    return get
