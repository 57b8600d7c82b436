import dataclasses

import pytest

from ardom import sizing
from ardom.layout.bias import FloorplanError, bias
from ardom.layout.frame import SLICE
from ardom.layout.pins import assign_tracks

from conftest import ROOT, bounding_box_um2, check_lef, check_only_metal1, check_tracks

NAME = "ardom_keeper_bias"

# the area row's limit, read from the GDS bounding box
AREA_LIMIT_UM2 = 60
SITES = 27


@pytest.fixture(scope="module")
def sized():
    return sizing.bias(ROOT / "sizing" / "or16.toml")


@pytest.fixture(scope="module")
def cell(kit, sized):
    return bias(kit, sized, NAME)


def _gates(kit, cell, net, width, length):
    """Poly over the n-band of one finger's width and length, on the given net."""
    low = SLICE["n_band"][0] - kit.rule("Gat_c")
    return [s for s in cell.on("GatPoly.drawing", net)
            if s.x1 - s.x0 == length and (s.y0, s.y1) == (low, low + width + 2 * kit.rule("Gat_c"))]


def test_lef_against_the_shape_list(cell, tmp_path):
    # every Metal1 shape of the bias cell is on a pin's net, so the LEF has no OBS
    assert list(check_lef(cell, tmp_path)) == ["KBIAS", "VREF", "VDD", "VSS"]


def test_every_pin_on_its_own_track(kit, cell):
    check_tracks(kit, cell, {"KBIAS", "VREF"})
    directions = {port.name: port.direction for port in cell.ports}
    assert directions["KBIAS"] == directions["VREF"] == "OUTPUT"


def test_width_fits_the_area_row(cell):
    assert cell.width % SLICE["site"] == 0
    assert cell.width <= SITES * SLICE["site"]
    assert bounding_box_um2(cell) <= AREA_LIMIT_UM2


def test_only_metal1_inside(cell):
    check_only_metal1(cell)


def test_replica_is_sixteen_network_fingers(kit, cell, sized):
    network = sizing.lowswing(ROOT / "sizing" / "or16.toml")
    assert (sized.replica_width, sized.replica_length) == (network.network_width, network.network_length)
    fingers = _gates(kit, cell, "VSS", network.network_width, network.network_length)
    assert len(fingers) == sized.replica_fingers == 16
    activ = [s for s in cell.on("Activ.drawing")
             if (s.y0, s.y1) == (SLICE["n_band"][0], SLICE["n_band"][0] + network.network_width)]
    assert len(activ) == 1
    assert all(activ[0].x0 < g.x0 and g.x1 < activ[0].x1 for g in fingers)


@pytest.mark.parametrize("fingers", [3, 8, 15, 17])
def test_replica_finger_counts_draw(kit, sized, fingers):
    probe = bias(kit, dataclasses.replace(sized, replica_fingers=fingers), "probe")
    assert len(_gates(kit, probe, "VSS", sized.replica_width, sized.replica_length)) == fingers
    assign_tracks(probe)


@pytest.mark.parametrize("change", [
    {"source_fingers": 1}, {"source_fingers": 6}, {"decap_fingers": 1}, {"decap_fingers": 4},
    {"vref_cap_fingers": 1}, {"vref_cap_fingers": 4}, {"mirror_width": 1120}, {"replica_width": 740},
    {"replica_width": 300}, {"source_width": 300}, {"source_length": 1000}, {"mirror_length": 8000}])
def test_other_sizings_draw(kit, sized, change):
    probe = bias(kit, dataclasses.replace(sized, **change), "probe")
    assign_tracks(probe)
    assert probe.width % SLICE["site"] == 0


def test_long_mirror_moves_the_capacitors_right(kit, sized):
    drawn = bias(kit, dataclasses.replace(sized, mirror_length=8000), "probe")
    kbias_bar = max(s.x1 for s in drawn.on("GatPoly.drawing", "KBIAS"))
    vref_gates = _gates(kit, drawn, "VREF", sized.vref_cap_width, sized.vref_cap_length)
    assert len(vref_gates) == sized.vref_cap_fingers
    assert min(g.x0 for g in vref_gates) - kbias_bar >= kit.rule("Gat_b")


def test_replica_wider_than_the_band(kit, sized):
    bias(kit, dataclasses.replace(sized, replica_width=740), "probe")
    with pytest.raises(FloorplanError, match="network_width 745 nm"):
        bias(kit, dataclasses.replace(sized, replica_width=745), "probe")


def test_short_kbias_gates_leave_no_room_for_their_contact(kit, sized):
    bias(kit, dataclasses.replace(sized, mirror_length=395, decap_length=395), "probe")
    with pytest.raises(FloorplanError, match="mirror_length 390 nm .* M1_b"):
        bias(kit, dataclasses.replace(sized, mirror_length=390, decap_length=390), "probe")
