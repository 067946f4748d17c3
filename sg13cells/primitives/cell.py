"""Generated cell"""

from dataclasses import dataclass, field
from pathlib import Path

from ..export import gds, spice


@dataclass
class Cell:
    name: str
    design: object                 # laygo2.object.database.Design
    ports: list[str]               # schematic port order
    device_lines: list[str]        # SPICE device lines, from the intended connectivity
    params: dict = field(default_factory=dict)

    def netlist(self) -> str:
        return spice.netlist_file(self.name, self.ports, self.device_lines)

    def write_gds(self, path: Path) -> Path:
        return gds.write_gds(self.design, path, self.name)

    def write_netlist(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.netlist())
        return path
