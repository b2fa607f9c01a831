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
