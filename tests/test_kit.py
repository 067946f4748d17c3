"""Kit loading tests"""

import pytest

from sg13cells.tech import kit


def test_the_kit_is_found(kit_root):
    print(f"kit at {kit_root}")
    assert (kit_root / kit.LAYER_MAP).is_file()


@pytest.mark.parametrize("loader", [kit.kit_root, lambda name: kit.kit_file(kit.LAYER_MAP, name)])
def test_wrong_kit_name_fails_clearly(loader):
    with pytest.raises(ValueError, match="nokit"):
        loader("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit.kit_root()


def test_missing_kit_file_fails():
    with pytest.raises(FileNotFoundError, match="no_such_file"):
        kit.kit_file("libs.tech/no_such_file")
