import dataclasses
import math

import pytest

from ardom import sizing
from ardom.layout.diode import FloorplanError, diode
from ardom.layout.frame import SLICE
from ardom.layout.pins import assign_tracks

from conftest import ROOT, bounding_box_um2, check_lef, check_only_metal1, check_tracks

NAME = "ardom_or16_diode_1"

# the area row's limit and how far the GDS bounding box reaches past the outline
AREA_LIMIT_UM2 = 80
SITES = 36


@pytest.fixture(scope="module")
def sized():
    return sizing.diode(ROOT / "sizing" / "or16.toml")


@pytest.fixture(scope="module")
def cell(kit, sized):
    return diode(kit, sized, NAME)


def test_lef_against_the_shape_list(cell, tmp_path):
    pins = check_lef(cell, tmp_path, ("CLKB", "D", "F", "S"))
    assert list(pins) == [f"A{i}" for i in range(16)] + ["CLK", "X", "VDD", "VSS"]


def test_every_pin_on_its_own_track(kit, cell):
    check_tracks(kit, cell, {f"A{i}" for i in range(16)} | {"CLK", "X"})


def test_width_fits_the_area_row(cell):
    assert cell.width % SLICE["site"] == 0
    assert cell.width <= SITES * SLICE["site"]
    assert bounding_box_um2(cell) <= AREA_LIMIT_UM2
    assert math.isclose(cell.area_um2, cell.width * 3.78 / 1000)


def test_only_metal1_inside(cell):
    check_only_metal1(cell)


@pytest.mark.parametrize("device", ["footer", "mirror", "diode"])
@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_finger_counts_draw(kit, sized, device, fingers):
    probe = diode(kit, dataclasses.replace(sized, **{f"{device}_fingers": fingers}), "probe")
    assign_tracks(probe)
    assert probe.width % SLICE["site"] == 0


@pytest.mark.parametrize("width", [300, 460, 740])
def test_finger_widths_draw(kit, sized, width):
    probe = diode(kit, dataclasses.replace(sized, footer_width=width, mirror_width=width, diode_width=width,
                                           discharge_width=width, clock_n_width=width), "probe")
    widths = {shape.y1 - shape.y0 for shape in probe.on("Activ.drawing")
              if SLICE["n_band"][0] <= shape.y0 and shape.y1 <= SLICE["n_band"][1]}
    assert width in widths


@pytest.mark.parametrize("width", [150, 295, 300])
def test_keeper_diffusions_hold_a_contact_at_any_width(kit, sized, width):
    probe = diode(kit, dataclasses.replace(sized, keeper_width=width), "probe")
    gate = next(shape for shape in probe.on("GatPoly.drawing")
                if shape.x1 - shape.x0 == sized.keeper_length and shape.y0 < SLICE["p_band"][1])

    def heights(x):
        return {shape.y1 - shape.y0 for shape in probe.on("Activ.drawing")
                if shape.x0 <= x < shape.x1 and SLICE["p_band"][0] <= shape.y0
                and shape.y1 <= SLICE["p_band"][1]}

    assert heights((gate.x0 + gate.x1) // 2) == {width}
    assert max(heights(gate.x0 - 100)) >= 300
    assert max(heights(gate.x1 + 100)) >= 300


def test_clock_line_keeps_away_from_the_d_line(cell):
    # CLK's rise lifts D through their coupling, and the weak keeper is slow to pull it back
    def line(net):
        return next(shape for shape in cell.on("Metal1.drawing")
                    if shape.net == net and shape.x1 - shape.x0 > 5000 and shape.y0 > SLICE["n_band"][1])

    assert line("CLK").y0 - line("D").y1 >= 500


def test_precharge_narrower_than_the_keeper_pads_is_refused(kit, sized):
    diode(kit, dataclasses.replace(sized, precharge_width=300), "probe")
    with pytest.raises(FloorplanError, match="precharge width 295"):
        diode(kit, dataclasses.replace(sized, precharge_width=295), "probe")


def test_wide_clock_p_device_is_refused(kit, sized):
    with pytest.raises(FloorplanError, match="clock p-device width"):
        diode(kit, dataclasses.replace(sized, clock_p_width=740), "probe")


def test_network_too_narrow_for_both_straps(kit, sized):
    diode(kit, dataclasses.replace(sized, network_width=640), "probe")
    with pytest.raises(ValueError, match="635"):
        diode(kit, dataclasses.replace(sized, network_width=635), "probe")
