"""Views of the library's cells, written from the sizing tables."""

from pathlib import Path

from . import schematic, sizing
from .kit import Kit
from .layout.footed import footed
from .layout.lef import write_lef

CELLS = {
    "ardom_or16_footed_1": ("sizing/or16.toml", 16),
}

COMMAND = "ardom views"


def build_cell(kit, name, root="."):
    table, fan_in = CELLS[name]
    sized = sizing.footed(Path(root) / table, fan_in)
    return sized, footed(kit, sized, name)


def write_views(out, root=".", kit=None, names=None):
    kit = kit or Kit()
    out = Path(out)
    for folder in ("gds", "lef", "cells"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    cells = {}
    for name in names or CELLS:
        sized, cell = build_cell(kit, name, root)
        schematic.write(out / "cells" / f"{name}.spice", name, schematic.footed_ports(sized),
                        schematic.footed_devices(sized), f"{COMMAND} from {CELLS[name][0]}")
        cell.write_gds(out / "gds" / f"{name}.gds")
        write_lef(cell, out / "lef" / f"{name}.lef", f"{COMMAND} from {CELLS[name][0]}")
        cells[name] = cell
    return cells
