# Test set-up

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from udal import kit as kit_module  # noqa: E402
from udal import table  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def kit():
    return kit_module.load()


@pytest.fixture(scope="session")
def cells():
    return table.load(ROOT / "cells" / "table.toml")


@pytest.fixture(scope="session")
def a2oa21oi(cells):
    return cells["ud_a2oa21oi_1"]
