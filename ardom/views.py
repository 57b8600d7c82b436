"""Views of the library's cells, written from the sizing tables."""

from dataclasses import dataclass
from pathlib import Path

from . import benches, characterize, liberty, schematic, sizing, verilog
from .kit import Kit
from .layout.bias import bias
from .layout.diode import diode
from .layout.footed import footed
from .layout.lowswing import lowswing
from .layout.lef import write_lef


@dataclass(frozen=True)
class Style:
    table: str
    fan_in: int
    read: object
    floorplan: object
    devices: object
    ports: object
    pace: tuple         # characterisation: evaluation and X's settling at tt in ns, ns per fF, ss factor;
                        # None for a cell with no logic
    bias_pins: tuple = ()
    fixture: tuple = ()     # (cell, instance line) around the gate in every deck
    leakage_us: float = characterize.LEAKAGE_US
    standby_us: float = 10      # ardom measure: long enough for the standby current to settle


CELLS = {
    "ardom_or16_footed_1": Style("sizing/or16.toml", 16, sizing.footed, footed,
                                 schematic.footed_devices, schematic.footed_ports, (0.5, 0.5, 0.02, 1.6)),
    "ardom_or16_diode_1": Style("sizing/or16.toml", 16, sizing.diode, diode,
                                schematic.diode_devices, schematic.diode_ports, (1.3, 1.4, 0.035, 2.0),
                                standby_us=200),
    # After a read the low-swing gate's E floats and drifts down for about a millisecond at
    # tt, so its leakage runs are 3 ms long.
    "ardom_or16_lowswing_1": Style("sizing/or16.toml", 16, sizing.lowswing, lowswing,
                                   schematic.lowswing_devices, schematic.lowswing_ports,
                                   (0.5, 0.5, 0.02, 1.6), ("KBIAS", "VREF"),
                                   (("ardom_keeper_bias", "Xbias kbias vref vdd vss ardom_keeper_bias"),),
                                   3000, 100),
    "ardom_keeper_bias": Style("sizing/or16.toml", 16, sizing.bias, bias,
                               schematic.bias_devices, schematic.bias_ports, None),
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


def write_candidate(overrides, name, out, root=".", kit=None):
    """Schematic, GDS and LEF of one low-swing cell, its [lowswing] keys (in um) replaced by
    overrides, as out/NAME.spice, out/NAME.gds and out/NAME.lef."""
    kit = kit or Kit()
    style = CELLS["ardom_or16_lowswing_1"]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sized = sizing.lowswing(Path(root) / style.table, style.fan_in, overrides)
    cell = style.floorplan(kit, sized, name)
    changed = ", ".join(f"{key} = {value:g}" for key, value in sorted(overrides.items())) or "nothing"
    command = f"ardom.views.write_candidate from {style.table} [lowswing] with {changed}"
    schematic.write(out / f"{name}.spice", name, style.ports(sized), style.devices(sized), command)
    cell.write_gds(out / f"{name}.gds")
    write_lef(cell, out / f"{name}.lef", command)
    return cell


def targets(netlists, names=None, kit=None):
    kit = kit or Kit()
    found = []
    for name in names or CELLS:
        style = CELLS[name]
        if style.pace is None:
            continue
        _, cell = build_cell(kit, name)
        fixture = tuple((Path(netlists) / f"{cell_name}.spice", line) for cell_name, line in style.fixture)
        found.append(characterize.Target(name, tuple(f"A{i}" for i in range(style.fan_in)),
                                         Path(netlists) / f"{name}.spice", cell.area_um2, *style.pace,
                                         bias_pins=style.bias_pins, fixture=fixture,
                                         leakage_us=style.leakage_us))
    return found


def gates(netlists, names=None):
    """The logic cells as ardom measure sees them, on the extracted netlists."""
    found = []
    for name in CELLS if names is None else names:
        if name not in CELLS:
            raise ValueError(f"unknown cell {name}, known: {', '.join(CELLS)}")
        style = CELLS[name]
        if style.pace is None:
            continue
        bias = Path(netlists) / f"{style.fixture[0][0]}.spice" if style.fixture else None
        found.append(benches.domino(name, Path(netlists) / f"{name}.spice", style.fan_in, bias,
                                    style.standby_us))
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
    fixed = [name for name in names or CELLS if CELLS[name].pace is None]
    kit = Kit()
    for name in fixed:
        sized, cell = build_cell(kit, name)
        outputs = [port for port in CELLS[name].ports(sized) if port not in ("VDD", "VSS")]
        for corner in corners:
            standby = characterize.bias_cell_leakage(name, CELLS[name].ports(sized),
                                                     Path(netlists) / f"{name}.spice", corner,
                                                     out / "characterize")
            models[corner].append(liberty.BiasModel(name, cell.area_um2, outputs, standby))
        verilog.write_bias(out / "verilog" / f"{name}.v", name, outputs, command)
    paths = {}
    for corner in corners:
        path = out / "lib" / f"{characterize.CORNERS[corner].library}.lib"
        liberty.write(path, characterize.CORNERS[corner], models[corner], command)
        paths[corner] = path
    if "tt" in paths:
        library = liberty.read(paths["tt"])
        for target in cells:
            verilog.write(out / "verilog" / f"{target.cell}.v", target.cell, list(target.inputs),
                          target.clock, target.output, library, "ardom characterize, delays from the typical Liberty",
                          list(target.bias_pins))
    characterize.write_record(record, rows, summary, "ardom characterize")
    return paths
