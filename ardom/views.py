"""Views of the library's cells, written from the sizing tables."""

from pathlib import Path

from . import characterize, liberty, schematic, sizing, verilog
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


# characterisation pace per cell: evaluation time after an input's rise, and the base settling time
# of an output edge, both in ns at tt (the slow corner takes 1.6 times as long)
PACE = {
    "ardom_or16_footed_1": (0.5, 0.5),
}


def targets(netlists, names=None, kit=None):
    kit = kit or Kit()
    found = []
    for name in names or CELLS:
        _, cell = build_cell(kit, name)
        fan_in = CELLS[name][1]
        evaluate, settle = PACE[name]
        found.append(characterize.Target(name, tuple(f"A{i}" for i in range(fan_in)),
                                         Path(netlists) / f"{name}.spice", cell.area_um2, evaluate, settle))
    return found


def write_models(out, netlists, corners, record, names=None, jobs=None):
    out = Path(out)
    for folder in ("lib", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    cells = targets(netlists, names)
    for corner in corners:
        if corner not in characterize.CORNERS:
            raise ValueError(f"unknown corner {corner}; Liberty corners are {', '.join(characterize.CORNERS)}")
    models, rows, summary = characterize.characterize(
        cells, corners, out / "characterize", lambda target: (target.inputs[0], target.inputs[-1]), jobs)
    command = "ardom characterize from the netlists of signoff extract"
    paths = {}
    for corner in corners:
        path = out / "lib" / f"{characterize.CORNERS[corner].library}.lib"
        liberty.write(path, characterize.CORNERS[corner], models[corner], command)
        paths[corner] = path
    if "tt" in paths:
        library = liberty.read(paths["tt"])
        for target in cells:
            verilog.write(out / "verilog" / f"{target.cell}.v", target.cell, list(target.inputs),
                          target.clock, target.output, library, "ardom characterize, delays from the typical Liberty")
    characterize.write_record(record, rows, summary, "ardom characterize")
    return paths
