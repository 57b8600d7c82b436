import dataclasses
import re

import pytest

from ardom import sizing
from ardom.layout.footed import FloorplanError, footed
from ardom.layout.lef import write_lef
from ardom.layout.pins import PinError, assign_tracks, pin
from ardom.layout.shapes import Cell
from ardom.views import write_views

from conftest import ROOT

NAME = "ardom_or16_footed_1"


@pytest.fixture(scope="module")
def sized():
    return sizing.footed(ROOT / "sizing" / "or16.toml")


@pytest.fixture(scope="module")
def cell(kit, sized):
    return footed(kit, sized, NAME)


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


def test_lef_against_the_shape_list(cell, tmp_path):
    path = tmp_path / "cell.lef"
    write_lef(cell, path, "test")
    pins, obstruction, size = read_lef(path.read_text())
    assert list(pins) == [port.name for port in cell.ports]
    assert len(pins) == 20
    assert size == (cell.width / 1000, 3.78)
    assert "SITE CoreSite ;" in path.read_text()
    assert "CLASS CORE ;" in path.read_text()
    for shape in cell.on("Metal1.drawing"):
        box = (shape.x0, shape.y0, shape.x1, shape.y1)
        under = [name for name, rects in pins.items() if box in rects]
        if shape.net in pins:
            assert under == [shape.net]
            assert box not in obstruction
        else:
            assert under == [] and box in obstruction


def test_area_by_hand(cell, tmp_path):
    write_lef(cell, tmp_path / "cell.lef", "test")
    _, _, (width, height) = read_lef((tmp_path / "cell.lef").read_text())
    assert cell.area_um2 == pytest.approx(width * 3.78, abs=1e-6)
    assert width * 1000 % 480 == 0
    assert cell.area_um2 <= 80


def test_every_signal_pin_has_its_own_track(kit, cell):
    tracks = assign_tracks(cell)
    assert set(tracks) == {f"A{i}" for i in range(16)} | {"CLK", "X"}
    assert len(set(tracks.values())) == len(tracks)
    assert all(t % 480 == 0 for t in tracks.values())


def test_two_pins_sharing_their_only_track(kit):
    cell = Cell(kit, "probe")
    first = cell.rect("Metal1.drawing", 330, 1000, 630, 1210, net="A")
    second = cell.rect("Metal1.drawing", 330, 1500, 630, 1710, net="B")
    pin(cell, "A", first, "INPUT")
    pin(cell, "B", second, "INPUT")
    with pytest.raises(PinError, match="no Metal2 track of its own"):
        assign_tracks(cell)


def test_pin_a_via_cannot_reach(kit):
    cell = Cell(kit, "probe")
    narrow = cell.rect("Metal1.drawing", 300, 1000, 500, 1210, net="A")
    pin(cell, "A", narrow, "INPUT")
    with pytest.raises(PinError, match="no Metal2 track reaches pin A"):
        assign_tracks(cell)


def test_track_choice_does_not_depend_on_order(kit):
    # A reaches 480 and 960, B only 480: B must get 480 whichever is drawn first
    for order in (("A", "B"), ("B", "A")):
        cell = Cell(kit, "probe")
        boxes = {"A": (330, 1000, 1110, 1210), "B": (330, 1500, 630, 1710)}
        for name in order:
            pin(cell, name, cell.rect("Metal1.drawing", *boxes[name], net=name), "INPUT")
        assert assign_tracks(cell) == {"A": 960, "B": 480}


def test_network_too_narrow_for_both_straps(kit, sized):
    footed(kit, dataclasses.replace(sized, network_width=640), "probe")
    with pytest.raises(ValueError, match="635"):
        footed(kit, dataclasses.replace(sized, network_width=635), "probe")


def test_precharge_too_wide_for_its_clock_contact(kit, sized):
    with pytest.raises(FloorplanError, match="clock contact"):
        footed(kit, dataclasses.replace(sized, precharge_width=1120), "probe")


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_footer_fingers(kit, sized, fingers):
    cell = footed(kit, dataclasses.replace(sized, footer_fingers=fingers), "probe")
    gates = [s for s in cell.on("GatPoly.drawing", "CLK")]
    assert gates


def test_two_runs_give_equal_files(tmp_path):
    first = write_views(tmp_path / "one", root=ROOT)
    second = write_views(tmp_path / "two", root=ROOT)
    assert first.keys() == second.keys()
    for folder, suffix in (("lef", "lef"), ("cells", "spice"), ("gds", "gds")):
        for name in first:
            one = (tmp_path / "one" / folder / f"{name}.{suffix}").read_bytes()
            two = (tmp_path / "two" / folder / f"{name}.{suffix}").read_bytes()
            assert one == two, f"{folder}/{name}"


def test_generated_files_say_so(tmp_path):
    write_views(tmp_path, root=ROOT)
    for path in list((tmp_path / "lef").iterdir()) + list((tmp_path / "cells").iterdir()):
        assert "Generated by ardom views" in path.read_text().splitlines()[0]
