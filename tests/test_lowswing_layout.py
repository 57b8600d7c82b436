import dataclasses
import importlib.util
import math

import gdstk
import pytest

from ardom import schematic, sizing
from ardom.layout.frame import SLICE
from ardom.layout.lowswing import FloorplanError, lowswing
from ardom.layout.pins import assign_tracks
from ardom.views import write_candidate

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


def test_footer_too_short_when_narrow(kit, sized):
    narrow = dataclasses.replace(sized, footer_width=150)
    lowswing(kit, dataclasses.replace(narrow, footer_length=300), "probe")
    with pytest.raises(FloorplanError, match="footer length 295 nm"):
        lowswing(kit, dataclasses.replace(narrow, footer_length=295), "probe")


# the redesign's candidates, as [lowswing] overrides in um, from the candidate study itself
_study = importlib.util.spec_from_file_location("lowswing_candidates", ROOT / "sizing" / "lowswing_candidates.py")
study = importlib.util.module_from_spec(_study)
_study.loader.exec_module(study)
CANDIDATES = {name: overrides for name, overrides in study.CANDIDATES.items() if overrides is not None}
E_FROM_X = CANDIDATES["efromx"]
# the drawn cell: E from X, with MEN in place of MEP
DRAWN = {"e_clear_width": 0.3, "e_clear_length": 0.13, "e_precharge_width": 0, "e_precharge_n_width": 0.3}


def _drawn(kit, overrides):
    return lowswing(kit, sizing.lowswing(ROOT / "sizing" / "or16.toml", overrides=overrides), "probe")


def test_the_drawn_cell_is_e_from_x_with_men(kit, cell, tmp_path):
    write_candidate(DRAWN, NAME, tmp_path)
    for folder, suffix in (("cells", "spice"), ("lef", "lef")):
        fresh = (tmp_path / f"{NAME}.{suffix}").read_text().splitlines()
        committed = (ROOT / folder / f"{NAME}.{suffix}").read_text().splitlines()
        assert fresh[1:] == committed[1:]
    assert sorted(lowswing(cell.kit, sizing.lowswing(ROOT / "sizing" / "or16.toml", overrides=DRAWN),
                           NAME).shapes, key=repr) == sorted(cell.shapes, key=repr)


def test_no_e_clear_device_leaves_it_out(kit, tmp_path):
    write_candidate({"e_clear_width": 0}, NAME, tmp_path)
    text = (tmp_path / f"{NAME}.spice").read_text()
    assert "XME2 " not in text and "XME " in text


def test_e_clear_device_in_schematic_and_layout(kit, sized):
    without = dataclasses.replace(sized, e_clear_width=0)
    plain = schematic.lowswing_devices(without)
    devices = {device[0]: device for device in schematic.lowswing_devices(
        sizing.lowswing(ROOT / "sizing" / "or16.toml", overrides=E_FROM_X))}
    assert len(devices) == len(plain) + 1
    assert devices["ME2"][1:7] == ("n", "E", "X", "VSS", 300, 130)
    assert not _gates(lowswing(kit, without, "probe"), "X", "n_band")
    for overrides in (E_FROM_X, {**E_FROM_X, "pulldown_fingers": 5}):
        probe = _drawn(kit, overrides)
        gates = _gates(probe, "X", "n_band")
        assert len(gates) == 1 and gates[0].x1 - gates[0].x0 == 130
        group = next(g for g in _poly_groups(probe) if gates[0] in g)
        assert any(c.x0 >= s.x0 and c.x1 <= s.x1 and c.y0 >= s.y0 and c.y1 <= s.y1
                   for c in probe.on("Cont.drawing", "X") for s in group)
        # ME2's drain on the E line, its source on the VSS rail
        activ = next(a for a in probe.on("Activ.drawing") if a.x0 < gates[0].x0 and gates[0].x1 < a.x1)
        beside = {c.net for c in probe.on("Cont.drawing")
                  if activ.y0 <= c.y0 and c.y1 <= activ.y1 and abs(c.x0 - gates[0].x0) < 400}
        assert beside == {"E", "VSS"}


@pytest.mark.parametrize("candidate", list(CANDIDATES))
def test_candidates_draw(kit, candidate, tmp_path):
    probe = _drawn(kit, CANDIDATES[candidate])
    check_lef(probe, tmp_path, ("CLKB", "D", "E", "F"))
    check_tracks(kit, probe, {f"A{i}" for i in range(16)} | {"CLK", "X", "KBIAS", "VREF"})
    check_only_metal1(probe)
    # five ME fingers take a site past the area row's 36
    assert probe.width <= 37 * SLICE["site"]


def test_e_clear_device_too_wide_for_its_contact(kit, sized):
    wide = dataclasses.replace(sized, e_clear_width=400, e_clear_length=130)
    lowswing(kit, wide, "probe")
    with pytest.raises(FloorplanError, match="E clear width 405 nm"):
        lowswing(kit, dataclasses.replace(wide, e_clear_width=405), "probe")


def test_candidate_views_under_their_own_name(tmp_path):
    name = "ardom_or16_lscand_both"
    cell = write_candidate(CANDIDATES["both"], name, tmp_path / name)
    spice = (tmp_path / name / f"{name}.spice").read_text().splitlines()
    assert "write_candidate" in spice[0] and "e_clear_width = 0.3" in spice[0]
    assert spice[1].startswith(f".subckt {name} ")
    assert any(line.startswith("XME2 E X VSS VSS sg13_lv_nmos w=0.3u l=0.13u") for line in spice)
    assert any(line.startswith("XMF F E VSS VSS sg13_lv_nmos w=0.15u l=1u") for line in spice)
    assert any(line.startswith("XMON X E VSS VSS sg13_lv_nmos w=0.15u l=0.5u") for line in spice)
    assert f"MACRO {name}" in (tmp_path / name / f"{name}.lef").read_text()
    library = gdstk.read_gds(str(tmp_path / name / f"{name}.gds"))
    assert [top.name for top in library.top_level()] == [name]
    assert cell.width % SLICE["site"] == 0


# E precharged from VDD through MEN, an n-device on D, in place of MEP

def test_men_is_an_n_device_on_d_and_mep_is_gone(kit, sized):
    devices = {device[0]: device for device in schematic.lowswing_devices(sized)}
    assert "MEP" not in devices
    assert devices["MEN"][1:7] == ("n", "VDD", "D", "E", 300, 130)
    cell = lowswing(kit, sized, "probe")
    assert len(_gates(cell, "D", "n_band")) == 1
    assert not _gates(cell, "CLK", "p_band")[2:]          # MCP and MPRE only
    # MEN's source column reaches the VDD rail from the n-band
    vdd = [s for s in cell.on("Metal1.drawing", "VDD") if s.y0 < SLICE["n_band"][1] and s.y1 >= SLICE["vdd_rail"][0]]
    assert vdd


def test_men_and_mep_together_draw(kit, sized):
    both = dataclasses.replace(sized, e_precharge_width=300)
    cell = lowswing(kit, both, "probe")
    assert len(_gates(cell, "CLK", "p_band")) == 3
    assert {d[0] for d in schematic.lowswing_devices(both)} >= {"MEP", "MEN"}


def test_no_e_precharge_device_is_refused(tmp_path):
    table = (ROOT / "sizing" / "or16.toml").read_text().replace("e_precharge_n_width = 0.30", "e_precharge_n_width = 0")
    path = tmp_path / "or16.toml"
    path.write_text(table)
    with pytest.raises(sizing.SizingError, match="no E precharge device"):
        sizing.lowswing(path)
