import pytest

from ardom.layout import frame as frame_module
from ardom.layout.frame import FrameError, check_band, check_slice, close, frame
from ardom.layout.mos import Diffusion, Gate, strip
from ardom.layout.shapes import Cell


def test_width_on_the_site_grid(kit):
    cell = frame(kit, "probe", 4 * 480)
    assert cell.width == 1920
    assert cell.area_um2 == pytest.approx(1.92 * 3.78)


@pytest.mark.parametrize("width", [4 * 480 + 5, 4 * 480 - 5, 0, -480, 480.0])
def test_width_off_the_site_grid(kit, width):
    with pytest.raises(FrameError):
        frame(kit, "probe", width)


@pytest.mark.parametrize("kind, y0, y1", [("n", 590, 1330), ("p", 2075, 3195)])
def test_band_edges_inside(kind, y0, y1):
    check_band(kind, y0, y1)


@pytest.mark.parametrize("kind, y0, y1", [
    ("n", 585, 1000), ("n", 600, 1335), ("p", 2070, 3000), ("p", 2100, 3200)])
def test_band_edges_just_past(kind, y0, y1):
    with pytest.raises(FrameError, match="leaves the band"):
        check_band(kind, y0, y1)


def _finger(kit, kind, width):
    cell = Cell(kit, "probe")
    items = [Diffusion("S"), Gate("M0", "G", 130), Diffusion("D")]
    return strip(cell, kind, 105, width, items)


def test_widest_fingers(kit):
    assert _finger(kit, "n", 740).y1 == 1330
    assert _finger(kit, "p", 1120).y1 == 3195


@pytest.mark.parametrize("kind, width", [("n", 745), ("p", 1125)])
def test_fingers_just_too_wide(kit, kind, width):
    with pytest.raises(FrameError, match="leaves the band"):
        _finger(kit, kind, width)


def test_shape_too_close_to_the_left_side(kit):
    cell = Cell(kit, "probe")
    cell.rect("Metal1.drawing", 85, 1000, 400, 1160, net="A")
    with pytest.raises(FrameError, match="left side"):
        close(cell)
    cell = Cell(kit, "probe")
    cell.rect("Metal1.drawing", 90, 1000, 390, 1160, net="A")
    assert close(cell).width == 480


def test_width_rounds_up_to_whole_sites(kit):
    cell = Cell(kit, "probe")
    cell.rect("Metal1.drawing", 90, 1000, 390, 1160, net="A")
    assert close(cell).width == 480
    cell = Cell(kit, "probe")
    cell.rect("Metal1.drawing", 90, 1000, 395, 1160, net="A")
    assert close(cell).width == 960


def test_kit_site_must_match_the_slice(kit):
    class Taller:
        site = ("CoreSite", 480, 3790)
        rule = kit.rule
    with pytest.raises(FrameError, match="3790"):
        check_slice(Taller())


def test_slice_numbers_hold_against_the_kit(kit):
    check_slice(kit)
    assert frame_module.SLICE["row"] == kit.site[2]


def test_narrowest_contacted_finger(kit):
    assert _finger(kit, "p", 300).y1 == 2375
    with pytest.raises(ValueError, match="too narrow for a contact"):
        _finger(kit, "p", 295)


def test_strip_of_two_widths_steps_clear_of_the_narrow_gate(kit):
    cell = Cell(kit, "probe")
    items = [Diffusion("A", "top"), Gate("WIDE", "G", 130, 740), Diffusion("B", "top"),
             Gate("NARROW", "H", 130, 300), Diffusion("C", "top")]
    placed = strip(cell, "n", 105, 740, items, align="top")
    activ = sorted((s.x0, s.y0, s.x1, s.y1) for s in cell.on("Activ.drawing"))
    narrow_x0 = placed.gate("NARROW")[0]
    wide_x1 = placed.gate("WIDE")[1]
    assert activ == [(105, 590, narrow_x0 - kit.rule("Gat_d"), 1330), (wide_x1, 1030, placed.x1, 1330)]
    shared = placed.diffusion(1)[3][0]
    assert shared[1] - 1030 >= kit.rule("Cnt_c")
