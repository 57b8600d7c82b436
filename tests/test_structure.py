import os
from pathlib import Path

import pytest

from ardom.structure import KIT_LIBERTY, Design, StructureError, main, read_liberty, read_netlist

from conftest import CASES, ROOT

BLOCK = CASES / "block"
LIBERTY = [BLOCK / "cells.lib", ROOT / "lib" / "ardom_tt_1p20V_25C.lib"]
KIT = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / KIT_LIBERTY


def run(netlist, capsys):
    arguments = [str(netlist)]
    for path in LIBERTY:
        arguments += ["--liberty", str(path)]
    status = main(arguments)
    return status, capsys.readouterr().out.splitlines()


def variant(tmp_path, old, new):
    text = (BLOCK / "pass.v").read_text()
    assert old in text
    path = tmp_path / "variant.v"
    path.write_text(text.replace(old, new, 1))
    return path


# passing netlists

WCK = "  sg13g2_buf_1 u_wck (.A(clk), .X(wck));"


def test_wordline_clock_from_an_and_passes(tmp_path, capsys):
    path = variant(tmp_path, WCK, "  wire clkb;\n  sg13g2_buf_1 u_clkb (.A(clk), .X(clkb));\n"
                                  "  sg13g2_and2_1 u_wck (.A(clk), .B(clkb), .X(wck));")
    status, lines = run(path, capsys)
    assert status == 0 and lines[-1] == "structure: PASS, 1 gate, 16 inputs"


def test_wordline_clock_from_an_and_without_delay_fails(tmp_path, capsys):
    path = variant(tmp_path, WCK, "  sg13g2_and2_1 u_wck (.A(clk), .B(clk), .X(wck));")
    status, lines = run(path, capsys)
    assert status == 1 and lines[-1].startswith("structure: FAIL, 16 of 16 inputs")

@pytest.mark.parametrize("name", ["pass.v", "routed.v"])
def test_passes(name, capsys):
    status, lines = run(BLOCK / name, capsys)
    assert status == 0
    assert lines[-1] == "structure: PASS, 1 gate, 16 inputs"
    assert not [line for line in lines if line.startswith("u_")]


def test_kit_tree_is_reported_only(tmp_path, capsys):
    status, lines = run(BLOCK / "pass.v", capsys)
    assert "kit tree (informational, does not affect the result): PASS, 4 nor4 cells, 16 inputs" in lines

    tree_on_select = ("sg13g2_nor4_1 u_nor0 (.A(in[0]),", "sg13g2_nor4_1 u_nor0 (.A(select[0]),")
    status, lines = run(variant(tmp_path, *tree_on_select), capsys)
    assert status == 0
    assert lines[-1] == "structure: PASS, 1 gate, 16 inputs"
    assert "info: u_nor0 A: not driven by an AND2; driver u_select0 (sg13g2_dfrbpq_1 Q)" in lines
    assert "kit tree (informational, does not affect the result): FAIL, 1 of 16 nor4 inputs" in lines


# planted faults

GATE = ".A5(in[5]), .A6(in[6]), .A7(in[7]), .A8(in[8]), .A9(in[9]), .A10(in[10]), .A11(in[11]), " \
    ".A12(in[12]), .A13(in[13]), .A14(in[14]), .A15(in[15]), .CLK(clkg), .X(x));"


@pytest.mark.parametrize("old, new, finding, summary", [
    (GATE, GATE.replace(".A5(in[5])", ".A5(select[5])"),
     "u_or0 A5: not driven by an AND2; driver u_select5 (sg13g2_dfrbpq_1 Q)", "structure: FAIL, 1 of 16 inputs"),
    (GATE, GATE.replace(".A5(in[5])", ".A5(wordline[5])"),
     "u_or0 A5: driven by a wordline with no data AND between; driver u_wl5 (sg13g2_and2_1 X)",
     "structure: FAIL, 1 of 16 inputs"),
    ("u_wl5 (.A(select[5]), .B(wck)", "u_wl5 (.A(select[5]), .B(clk)",
     "u_or0 A5: wordline AND u_wl5 takes clk with no delay; driver u_in5 (sg13g2_and2_1 X)",
     "structure: FAIL, 1 of 16 inputs"),
    (GATE, GATE.replace(".CLK(clkg)", ".CLK(clk)"), "u_or0 CLK: on clk, not on clkg; driver port clk",
     "structure: FAIL, 0 of 16 inputs, 1 of 1 CLK pins"),
    ("u_clkg (.A(clk), .B(clkd)", "u_clkg (.A(clk), .B(wck)",
     "u_or0 CLK: OR u_clkg is not clk ORed with a delay cell on clk", "structure: FAIL, 0 of 16 inputs, 1 of 1 CLK pins"),
])
def test_faults(tmp_path, old, new, finding, summary, capsys):
    status, lines = run(variant(tmp_path, old, new), capsys)
    assert status == 1
    assert any(line.startswith(finding) for line in lines)
    assert lines[-1] == summary


@pytest.mark.parametrize("old, new, finding", [
    (".A5(in[5])", ".A5(1'b0)", "u_or0 A5: not driven by an AND2; driver constant 0"),
    (".A5(in[5])", ".A5()", "u_or0 A5: not connected"),
    (".A5(in[5]), ", "", "u_or0 A5: not connected"),
    (".A5(in[5])", ".A5(clk)", "u_or0 A5: not driven by an AND2; driver port clk"),
    (".A5(in[5])", ".A5(open5)", "u_or0 A5: not driven by an AND2; driver nothing (floating)"),
    (".CLK(clkg)", ".CLK()", "u_or0 CLK: not connected"),
    (".A(select[5]), .B(wck)", ".A(wck), .B(wck)", "u_or0 A5: wordline AND u_wl5 has a clock-derived select input"),
    (".A(select[5]), .B(wck)", ".A(select[5]), .B(clkn)", "u_or0 A5: AND u_wl5 has no delayed clock input"),
    ("endmodule", "  sg13g2_buf_1 u_extra (.A(data[0]), .X(in[5]));\nendmodule",
     "u_or0 A5: not driven by an AND2; driver several drivers"),
])
def test_variants_fail(tmp_path, capsys, old, new, finding):
    status, lines = run(variant(tmp_path, old, new), capsys)
    assert status == 1
    assert any(line.startswith(finding) for line in lines), lines


def test_inverter_pair_is_traced_and_a_single_inverter_is_not(tmp_path, capsys):
    pair = ("sg13g2_buf_1 u_wck (.A(clk), .X(wck));",
            "sg13g2_inv_1 u_wck_n (.A(clk), .Y(wck_n));\n  sg13g2_inv_1 u_wck (.A(wck_n), .Y(wck));")
    status, lines = run(variant(tmp_path, *pair), capsys)
    assert status == 0

    single = ("sg13g2_buf_1 u_wck (.A(clk), .X(wck));", "sg13g2_inv_1 u_wck (.A(clk), .Y(wck));")
    status, lines = run(variant(tmp_path, *single), capsys)
    assert status == 1
    assert lines[-1] == "structure: FAIL, 16 of 16 inputs"


# what cannot be read fails

def test_unparsed_statement(tmp_path, capsys):
    path = variant(tmp_path, "endmodule", "  reg q;\n  always @(negedge clk) q <= x;\nendmodule")
    status, lines = run(path, capsys)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith(f"structure: FAIL, {path}:")
    assert lines[0].endswith("unparsed statement starting 'reg'")


def test_missing_file(tmp_path, capsys):
    status, lines = run(tmp_path / "absent.v", capsys)
    assert status == 1
    assert lines[0].startswith("structure: FAIL,") and "cannot read" in lines[0]


def test_no_dynamic_gate(capsys):
    status, lines = run(BLOCK / "no_gate.v", capsys)
    assert status == 1
    assert lines == ["structure: FAIL, no dynamic gate in module rf"]


@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "  sg13g2_mystery_1 u_odd (.A(clk));\nendmodule", "cell sg13g2_mystery_1 is in no Liberty file"),
    (".X(wck)", ".Z(wck)", "sg13g2_buf_1 has no pin Z"),
    ("sg13g2_and2_1 u_in0 (", "sg13g2_and2_1 u_in0 (in[0], ", "connections must be by name"),
    (".A5(in[5])", ".A5(in[16])", "in[16] outside [15:0]"),
    (".A5(in[5])", ".A5(in)", "u_or0.A5 is 1 bit(s) wide, connected to 16"),
])
def test_malformed_netlists(tmp_path, capsys, old, new, message):
    status, lines = run(variant(tmp_path, old, new), capsys)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("structure: FAIL,") and message in lines[0]


def test_unknown_cell_without_pins_is_ignored(tmp_path, capsys):
    status, lines = run(variant(tmp_path, "endmodule", "  sg13g2_tap_1 TAP_0 ();\nendmodule"), capsys)
    assert status == 0


# readers

def test_netlist_reader(tmp_path):
    path = tmp_path / "reader.v"
    path.write_text("""\
`timescale 1ns/1ps
module top (\\clk , bus, out);
  input clk;  // escaped and plain name are one net
  input [1:0] bus;
  output [2:0] out;
  wire \\odd[0] ;
  (* keep = 1 *)
  sg13g2_buf_1 u_one (.A(bus[1]), .X(\\odd[0] ));
  /* a comment
     over two lines */
  assign out = {\\odd[0] , 2'b10};
endmodule
""")
    netlist = read_netlist(path)
    assert netlist.module == "top"
    assert netlist.ports == {"clk": "input", "bus[1]": "input", "bus[0]": "input",
                             "out[2]": "output", "out[1]": "output", "out[0]": "output"}
    assert netlist.instances[0].pins == {"A": "bus[1]", "X": "\\odd[0]"}
    assert netlist.aliases == [("out[2]", "\\odd[0]"), ("out[1]", "'1"), ("out[0]", "'0")]

    cells = read_liberty(LIBERTY[0])
    design = Design(netlist, cells)
    assert design.follow("out[2]").driver.bit == "bus[1]"
    assert design.driver("out[1]").kind == "const"


def test_liberty_reader():
    cells = read_liberty(LIBERTY[1], read_liberty(LIBERTY[0]))
    assert cells["sg13g2_and2_1"].pins == {"A": "input", "B": "input", "X": "output"}
    assert cells["sg13g2_dfrbpq_1"].sequential and not cells["sg13g2_and2_1"].sequential
    gate = cells["ardom_or16_lowswing_1"]
    assert gate.inputs[:16] == [f"A{index}" for index in range(16)]
    assert {"CLK", "KBIAS", "VREF"} <= set(gate.inputs) and gate.pins["X"] == "output"
    assert cells["ardom_keeper_bias"].pins == {"KBIAS": "output", "VREF": "output"}


def test_truncated_liberty(tmp_path):
    with pytest.raises(StructureError, match="truncated.lib can't be parsed"):
        read_liberty(CASES / "liberty" / "truncated.lib")
    path = tmp_path / "short.lib"
    path.write_text("library (short) {\n  cell (a) {\n    pin (A) {\n      direction : input;\n    }\n")
    with pytest.raises(StructureError, match="short.lib can't be parsed"):
        read_liberty(path)
    path.write_text("library (short) {\n}\n")
    with pytest.raises(StructureError, match="no cell"):
        read_liberty(path)


def test_kit_liberty():
    assert KIT.is_file(), f"{KIT} is missing"
    cells = read_liberty(KIT)
    assert cells["sg13g2_and2_2"].pins == {"A": "input", "B": "input", "X": "output"}
    assert cells["sg13g2_nand2b_1"].inputs == ["A_N", "B"]
    assert cells["sg13g2_dlygate4sd3_1"].pins == {"A": "input", "X": "output"}
    assert cells["sg13g2_dfrbpq_1"].sequential and cells["sg13g2_dfrbpq_1"].pins["Q"] == "output"
    assert cells["sg13g2_tiehi"].pins == {"L_HI": "output"}
