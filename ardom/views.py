"""Views of the library's cells, written from the sizing tables."""

from dataclasses import dataclass
from pathlib import Path

from . import schematic, sizing
from .kit import Kit
from .layout.diode import diode
from .layout.footed import footed
from .layout.lef import write_lef


@dataclass(frozen=True)
class Style:
    table: str
    fan_in: int
    read: object
    floorplan: object
    devices: object
    ports: object


CELLS = {
    "ardom_or16_footed_1": Style("sizing/or16.toml", 16, sizing.footed, footed,
                                 schematic.footed_devices, schematic.footed_ports),
    "ardom_or16_diode_1": Style("sizing/or16.toml", 16, sizing.diode, diode,
                                schematic.diode_devices, schematic.diode_ports),
}

COMMAND = "ardom views"


def build_cell(kit, name, root="."):
    style = CELLS[name]
    sized = style.read(Path(root) / style.table, style.fan_in)
    return sized, style.floorplan(kit, sized, name)


def write_views(out, root=".", kit=None, names=None):
    kit = kit or Kit()
    out = Path(out)
    for folder in ("gds", "lef", "cells"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    cells = {}
    for name in names or CELLS:
        if name not in CELLS:
            raise ValueError(f"unknown cell {name}, known: {', '.join(CELLS)}")
        style = CELLS[name]
        sized, cell = build_cell(kit, name, root)
        command = f"{COMMAND} from {style.table}"
        schematic.write(out / "cells" / f"{name}.spice", name, style.ports(sized), style.devices(sized),
                        command)
        cell.write_gds(out / "gds" / f"{name}.gds")
        write_lef(cell, out / "lef" / f"{name}.lef", command)
        cells[name] = cell
    return cells
