"""Shared fixtures"""

import os
from pathlib import Path

import pytest

NETLISTS = Path(__file__).parent / "cases" / "netlists"


@pytest.fixture(scope="session")
def kit_root() -> Path:
    from sg13cells.tech.kit import kit_root as root
    return root()


# fail rather than skip without the kit
@pytest.fixture(scope="session", autouse=True)
def _pdk_root_is_set():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the installed kits"
