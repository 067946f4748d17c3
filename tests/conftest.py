"""Shared fixtures: the kit must be installed; no test skips when it is not."""

import os
from pathlib import Path

import pytest

FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="session")
def kit_root() -> Path:
    from sg13cells.tech.kit import kit_root as root
    return root()


@pytest.fixture(scope="session", autouse=True)
def _pdk_root_is_set():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the installed kits"
