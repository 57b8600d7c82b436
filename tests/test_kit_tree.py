import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ardom import benches
from ardom.verilog import _lookup

from conftest import ROOT

KIT_NETLISTS = ROOT / "build" / "kit"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
NOR = "sg13g2_nor4_1"
NAND = "sg13g2_nand4_1"
INPUT_SLEW_NS = benches.RAMP_PS * 0.6e-3
LOAD_PF = benches.LOAD_FF * 1e-3

# The Liberty sums come to 82.1 ps rise and 263.0 ps fall, against 78.5 and 248.4 ps measured.
# We allow 15% for the real edge between the cells and for our extraction against the kit's,
# which still fails a factor of 2 or a swapped edge.
TOLERANCE = 0.15


# kit Liberty

def _cell_text(text, name):
    start = re.search(rf"^\s*cell\s*\(\s*\"?{name}\"?\s*\)\s*\{{", text, re.MULTILINE)
    assert start, f"{name} is not in the kit's Liberty"
    depth = 0
    for position in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start.start():position + 1]
    raise AssertionError(f"{name} is not closed in the kit's Liberty")


def read_kit_cells():
    """The two cells under the library header. The whole file takes about 1.6 s to parse
    against 0.14 s for this cut."""
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / LIBERTY
    assert path.is_file(), f"kit Liberty {path} is missing"
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    assert first, f"{path} holds no cells"
    cut = text[:first.start()] + "\n".join(_cell_text(text, name) for name in (NOR, NAND)) + "\n}\n"
    library = parse_liberty(cut)

    assert library["time_unit"].value == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    for name, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                        ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)):
        for edge in ("rise", "fall"):
            assert float(library[f"{name}_{edge}"]) == value, f"{name}_{edge}"
    template = library.get_groups("lu_table_template", "TIMING_DELAY_7x7ds1")[0]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"

    return {name: library.get_groups("cell", name)[0] for name in (NOR, NAND)}


def _pin(cell, name):
    return cell.get_groups("pin", name)[0]


def _arc(cell, pin):
    arcs = [timing for timing in _pin(cell, "Y").get_groups("timing") if timing["related_pin"].value == pin]
    assert len(arcs) == 1, f"{pin} to Y"
    return arcs[0]


def liberty_tree(cells):
    """Rise and fall of X in ps, each the slower of the A and D paths."""
    nor, nand = cells[NOR], cells[NAND]
    delays = {}
    for edge, first, second in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
        paths = []
        for pin in ("A", "D"):
            load = float(_pin(nand, pin)[f"{first}_capacitance"])
            arc = _arc(nor, pin)
            middle = _lookup(arc, f"cell_{first}", INPUT_SLEW_NS, load)
            slew = _lookup(arc, f"{first}_transition", INPUT_SLEW_NS, load)
            last = _lookup(_arc(nand, pin), f"cell_{second}", slew, LOAD_PF)
            paths.append((middle + last) * 1e3)
        delays[edge] = max(paths)
    return delays


# tests

def test_kit_tree_delay_agrees_with_kit_liberty(tmp_path):
    for name in (NOR, NAND):
        netlist = KIT_NETLISTS / f"{name}.spice"
        assert netlist.is_file(), f"{netlist} is missing; run signoff extract on the kit cells first"
    expected = liberty_tree(read_kit_cells())

    measured = benches.delay(benches.kit_tree(KIT_NETLISTS), "tt", tmp_path / "runs")

    assert measured["tpd_rise_ps"] == pytest.approx(expected["rise"], rel=TOLERANCE)
    assert measured["tpd_fall_ps"] == pytest.approx(expected["fall"], rel=TOLERANCE)
