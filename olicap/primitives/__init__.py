"""The primitive generators. Each returns a Drawn: layout, subcircuit and ring declaration."""

import dataclasses
import json


@dataclasses.dataclass
class Drawn:
    name: str
    canvas: object
    ports: list
    spice: str
    declaration: dict

    def write(self, gds_folder, spice_folder):
        gds_folder.mkdir(parents=True, exist_ok=True)
        spice_folder.mkdir(parents=True, exist_ok=True)
        self.canvas.write(gds_folder / f"{self.name}.gds")
        (gds_folder / f"{self.name}.json").write_text(json.dumps(self.declaration, indent=1) + "\n")
        (spice_folder / f"{self.name}.spice").write_text(self.spice)
