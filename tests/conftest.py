import os
import re
import shutil
from pathlib import Path

import pytest

from ardom import kit as kit_module
from ardom.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture
def kit_copy(tmp_path):
    """A kit folder holding copies of the files the generator reads, for damaging."""
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    target = tmp_path / "ihp-sg13g2"
    for name in (kit_module.RULE_TABLE, kit_module.LAYER_MAP, kit_module.TECH_LEF, kit_module.CELL_LEF):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    return target


def read_lef(text):
    pins, obstruction = {}, []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = pins.setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            current = obstruction
        elif words[:1] == ["RECT"]:
            current.append(tuple(round(float(v) * 1000) for v in words[1:5]))
        elif words[:1] == ["END"] and len(words) == 2 and words[1] in pins:
            current = None
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    return pins, obstruction, (float(size.group(1)), float(size.group(2)))


def check_lef(cell, tmp_path, inner_nets=()):
    """Write the cell's LEF and hold it against the shape list: pins in port order, each pin
    shape under its own PIN only, every other Metal1 shape under OBS. Returns the pins."""
    from ardom.layout.lef import write_lef

    path = tmp_path / "cell.lef"
    write_lef(cell, path, "test")
    text = path.read_text()
    pins, obstruction, size = read_lef(text)
    assert list(pins) == [port.name for port in cell.ports]
    assert size == (cell.width / 1000, 3.78)
    assert "SITE CoreSite ;" in text
    for shape in cell.on("Metal1.drawing"):
        box = (shape.x0, shape.y0, shape.x1, shape.y1)
        under = [name for name, rects in pins.items() if box in rects]
        if shape.net in pins:
            assert under == [shape.net]
            assert box not in obstruction
        else:
            assert shape.net in inner_nets
            assert under == [] and box in obstruction
    return pins


def check_tracks(kit, cell, names):
    """Every signal pin on a Metal2 track of its own, where a Via1 fits on the pin."""
    from ardom.layout.pins import assign_tracks, via_sites

    tracks = assign_tracks(cell)
    assert set(tracks) == set(names)
    assert len(set(tracks.values())) == len(tracks)
    for name, x in tracks.items():
        assert any(x in via_sites(kit, shape) for shape in cell.on("Metal1.pin", name))
    return tracks


def bounding_box_um2(cell):
    """The GDS bounding box that signoff's area rows read: NWell past both sides and above, the
    VSS rail below."""
    from ardom.layout.frame import SLICE

    beyond_x = 2 * SLICE["nwell_beyond"]
    beyond_y = SLICE["nwell"][1] - SLICE["row"] - SLICE["vss_rail"][0]
    return (cell.width + beyond_x) * (SLICE["row"] + beyond_y) / 1e6


def check_only_metal1(cell):
    layers = {shape.layer.split(".")[0] for shape in cell.shapes}
    assert not {layer for layer in layers if layer.startswith(("Metal", "Via"))} - {"Metal1"}
