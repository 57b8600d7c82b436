import dataclasses
import math

import pytest

from ardom import schematic, sizing
from ardom.layout.frame import SLICE
from ardom.layout.lowswing import FloorplanError, lowswing
from ardom.layout.pins import assign_tracks

from conftest import ROOT, bounding_box_um2, check_lef, check_only_metal1, check_tracks

NAME = "ardom_or16_lowswing_1"

# the area row's limit and how far the GDS bounding box reaches past the outline
AREA_LIMIT_UM2 = 80
SITES = 36


@pytest.fixture(scope="module")
def sized():
    return sizing.lowswing(ROOT / "sizing" / "or16.toml")


@pytest.fixture(scope="module")
def cell(kit, sized):
    return lowswing(kit, sized, NAME)


def test_lef_against_the_shape_list(cell, sized, tmp_path):
    pins = check_lef(cell, tmp_path, ("CLKB", "D", "E", "F"))
    assert list(pins) == [f"A{i}" for i in range(16)] + ["CLK", "X", "KBIAS", "VREF", "VDD", "VSS"]
    assert set(pins) == set(schematic.lowswing_ports(sized))


def test_every_pin_on_its_own_track(kit, cell):
    check_tracks(kit, cell, {f"A{i}" for i in range(16)} | {"CLK", "X", "KBIAS", "VREF"})


def test_width_fits_the_area_row(cell):
    assert cell.width % SLICE["site"] == 0
    assert cell.width <= SITES * SLICE["site"]
    assert bounding_box_um2(cell) <= AREA_LIMIT_UM2
    assert math.isclose(cell.area_um2, cell.width * 3.78 / 1000)


def test_only_metal1_inside(cell):
    check_only_metal1(cell)


def _poly_groups(cell):
    """GatPoly rectangles joined where they touch or overlap."""
    shapes = cell.on("GatPoly.drawing")
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, a in enumerate(shapes):
        for j in range(i):
            b = shapes[j]
            if a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                parent[root(i)] = root(j)
    groups = {}
    for index, shape in enumerate(shapes):
        groups.setdefault(root(index), []).append(shape)
    return list(groups.values())


def test_poly_never_joins_two_nets(cell):
    for group in _poly_groups(cell):
        assert len({shape.net for shape in group}) == 1, sorted({shape.net for shape in group})


def _gates(cell, net, band):
    """Poly of the net over Activ inside the band, that is the net's transistor gates there."""
    low, high = SLICE[band]
    activ = [a for a in cell.on("Activ.drawing") if low <= a.y0 and a.y1 <= high]
    return [s for s in cell.on("GatPoly.drawing", net)
            if any(a.x0 < s.x1 and s.x0 < a.x1 and a.y0 < s.y1 and s.y0 < a.y1 for a in activ)]


@pytest.mark.parametrize("pull_up", [1, 2])
def test_pull_up_gates_on_d(kit, sized, pull_up):
    probe = lowswing(kit, dataclasses.replace(sized, output_p_fingers=pull_up), "probe")
    gates = _gates(probe, "D", "p_band")
    assert len(gates) == pull_up
    assert not _gates(probe, "E", "p_band")
    # MF and MON
    assert len(_gates(probe, "E", "n_band")) == 2
    group = next(g for g in _poly_groups(probe) if gates[0] in g)
    assert all(gate in group for gate in gates)
    assert any(c.x0 >= s.x0 and c.x1 <= s.x1 and c.y0 >= s.y0 and c.y1 <= s.y1
               for c in probe.on("Cont.drawing", "D") for s in group)


def test_narrow_devices_keep_their_width(cell, sized):
    # MON is narrower than a contact, so its Activ steps down to the finger under the gate
    assert sized.output_n_width < cell.kit.rule("Cnt_a") + 2 * cell.kit.rule("Cnt_c")
    heights = {shape.y1 - shape.y0 for shape in cell.on("Activ.drawing")}
    assert {sized.output_n_width, sized.footer_width, sized.e_hold_width} <= heights


@pytest.mark.parametrize("fingers", [2, 3, 4, 5, 6])
@pytest.mark.parametrize("pull_up", [1, 2])
def test_finger_counts_draw(kit, sized, fingers, pull_up):
    probe = lowswing(kit, dataclasses.replace(sized, pulldown_fingers=fingers, output_p_fingers=pull_up),
                     "probe")
    assign_tracks(probe)
    assert len([s for s in probe.on("GatPoly.drawing", "F")]) >= 1


@pytest.mark.parametrize("length", [500, 1000, 1500, 2000, 2500])
def test_long_device_lengths_draw(kit, sized, length):
    probe = lowswing(kit, dataclasses.replace(sized, footer_length=length, e_hold_length=length), "probe")
    assign_tracks(probe)
    assert probe.width % SLICE["site"] == 0


def test_keeper_too_wide_for_the_clock_line(kit, sized):
    lowswing(kit, dataclasses.replace(sized, keeper_width=300), "probe")
    with pytest.raises(FloorplanError, match="keeper width 305 nm"):
        lowswing(kit, dataclasses.replace(sized, keeper_width=305), "probe")


def test_pull_up_too_wide_for_the_p_band(kit, sized):
    lowswing(kit, dataclasses.replace(sized, output_p_width=1115), "probe")
    with pytest.raises(FloorplanError, match="MOP width 1120 nm"):
        lowswing(kit, dataclasses.replace(sized, output_p_width=1120), "probe")


def test_footer_too_short_for_its_e_contact(kit, sized):
    lowswing(kit, dataclasses.replace(sized, footer_length=300), "probe")
    with pytest.raises(FloorplanError, match="footer length 295 nm"):
        lowswing(kit, dataclasses.replace(sized, footer_length=295), "probe")
