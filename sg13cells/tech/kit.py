"""Process kit location"""

import os
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


def kit_root(name: str = KIT_NAME) -> Path:
    """Folder of the named kit under $PDK_ROOT, the only place kits are looked for."""
    # refuse other kits
    if name != KIT_NAME:
        raise ValueError(f"kit {name!r} is not supported: sg13cells draws only for {KIT_NAME}")

    # find the kit under PDK_ROOT
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set: the kit's folder can't be found")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise FileNotFoundError(f"kit {name!r} is not installed: no folder {root}")
    return root


def kit_file(relative: str, name: str = KIT_NAME) -> Path:
    """A file inside the kit, which must exist."""
    path = kit_root(name) / relative
    if not path.is_file():
        raise FileNotFoundError(f"kit file missing: {path}")
    return path


# name kit files relative to its root
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
DRC_LAYERS = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
DRC_RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
