from pathlib import Path

import pytest

from ardom import margins

CASES = Path(__file__).parent / "cases" / "block"
BASE = (CASES / "margins_tt.txt").read_text()
LIMITS = margins.constraints(Path(__file__).parent.parent / "lib" / "ardom_tt_1p20V_25C.lib")


def judged(text):
    return margins.judge(margins.parse(text), LIMITS)


def set_line(text, start, new):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1, start
    lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def test_base_passes():
    verdict = judged(BASE)
    assert verdict.failures == []
    assert verdict.worst[("u_or0", "fall")][2] == "A2"
    assert verdict.gating[("hold", "input")] == (pytest.approx(5.0585 - 4.9543), "u_in0_0")


def test_constraint_is_read_per_cell_and_corner():
    assert LIMITS.fall[("ardom_or16_footed_1", "A0")] == pytest.approx(-0.084375)
    slow = margins.constraints(Path(__file__).parent.parent / "lib" / "ardom_ss_1p08V_125C.lib")
    assert slow.fall[("ardom_or16_footed_1", "A0")] == pytest.approx(-0.11875)
    assert LIMITS.slew_span == pytest.approx(0.6)


def margin_line(edge, clkg, arrival, clkg_slew=0.06, input_slew=0.03):
    return f"margin u_or0 ardom_or16_footed_1 A7 {edge} {clkg} {arrival} {clkg_slew} {input_slew}"


def test_fall_margin_just_below_the_requirement_fails():
    # slews of 60 and 30 ps over a 60% span keep the edges 75 ps apart
    need = (0.06 + 0.03) / 1.2
    passing = set_line(BASE, "margin u_or0 ardom_or16_footed_1 A7 fall",
                       margin_line("fall", 4.0, round(4.0 - need - 0.0005, 4)))
    failing = set_line(BASE, "margin u_or0 ardom_or16_footed_1 A7 fall",
                       margin_line("fall", 4.0, round(4.0 - need + 0.0005, 4)))
    assert judged(passing).failures == []
    failures = judged(failing).failures
    assert len(failures) == 1 and "A7 fall" in failures[0]


def test_rise_margin_just_below_the_requirement_fails():
    need = (0.06 + 0.03) / 1.2
    passing = set_line(BASE, "margin u_or0 ardom_or16_footed_1 A7 rise",
                       margin_line("rise", 0.2, round(0.2 + need + 0.0005, 4)))
    failing = set_line(BASE, "margin u_or0 ardom_or16_footed_1 A7 rise",
                       margin_line("rise", 0.2, round(0.2 + need - 0.0005, 4)))
    assert judged(passing).failures == []
    assert "A7 rise" in judged(failing).failures[0]


def test_positive_margin_below_a_positive_constraint_fails():
    # a cell whose input must fall 150 ps before CLK: 100 ps of margin is not enough
    limits = margins.Constraints(dict(LIMITS.fall), LIMITS.slew_span)
    limits.fall[("ardom_or16_footed_1", "A7")] = 0.150
    text = set_line(BASE, "margin u_or0 ardom_or16_footed_1 A7 fall",
                    margin_line("fall", 4.0, 3.9, 0.01, 0.01))
    failures = margins.judge(margins.parse(text), limits).failures
    assert len(failures) == 1 and "0.1000 ns against 0.1500 ns" in failures[0]


@pytest.mark.parametrize("first, second", [("A3", "A9"), ("A9", "A3")])
def test_worst_of_two_inputs_in_either_order(first, second):
    text = set_line(BASE, f"margin u_or0 ardom_or16_footed_1 {first} fall",
                    f"margin u_or0 ardom_or16_footed_1 {first} fall 4.0 3.85 0.05 0.02")
    text = set_line(text, f"margin u_or0 ardom_or16_footed_1 {second} fall",
                    f"margin u_or0 ardom_or16_footed_1 {second} fall 4.0 3.95 0.05 0.02")
    verdict = judged(text)
    value, need, pin = verdict.worst[("u_or0", "fall")]
    assert pin == second and value == pytest.approx(0.05)
    assert len(verdict.failures) == 1 and second in verdict.failures[0]


def test_arrival_is_read():
    assert margins.parse(BASE).arrivals[("setup", "u_or0")] == pytest.approx(0.7841)


def test_path_line_without_arrival_fails():
    text = set_line(BASE, "path hold", "path hold u_or0 clk rdata[0]$_DFF_N_/D 0.4104")
    with pytest.raises(margins.MarginError, match="unparsed line"):
        margins.parse(text)


def test_negative_slack_fails():
    text = set_line(BASE, "path hold", "path hold u_or0 clk rdata[0]$_DFF_N_/D -0.0010 5.2411")
    assert "hold through u_or0" in judged(text).failures[0]


@pytest.mark.parametrize("cell", ["u_clkg", "u_wck"])
def test_clock_inputs_out_of_order_fail(cell):
    text = set_line(BASE, f"order {cell} fall", f"order {cell} fall 5.2 5.1999")
    failures = judged(text).failures
    assert len(failures) == 1 and f"order {cell} fall" in failures[0]


def test_order_without_the_wordline_clock_fails():
    text = "\n".join(line for line in BASE.splitlines() if not line.startswith("order u_wck rise"))
    with pytest.raises(margins.MarginError, match="order section"):
        margins.parse(text)


def gating_line(cell, fall, rise, early, late):
    return f"gating {cell} A B {fall} {rise} {early} {late}"


def test_gating_hold_just_below_zero_fails():
    passing = set_line(BASE, "gating u_wl1 ", gating_line("u_wl1", 4.8, 0.45, 4.8001, 5.3))
    failing = set_line(BASE, "gating u_wl1 ", gating_line("u_wl1", 4.8, 0.45, 4.7999, 5.3))
    assert judged(passing).failures == []
    failures = judged(failing).failures
    assert len(failures) == 1 and "gating hold at u_wl1/A" in failures[0]


def test_gating_setup_just_below_zero_fails():
    # the select must settle before the clock rises in the next cycle, 9 ns on
    passing = set_line(BASE, "gating u_wl1 ", gating_line("u_wl1", 4.8, 0.45, 5.1, 9.4499))
    failing = set_line(BASE, "gating u_wl1 ", gating_line("u_wl1", 4.8, 0.45, 5.1, 9.4501))
    assert judged(passing).failures == []
    assert "gating setup at u_wl1/A" in judged(failing).failures[0]


@pytest.mark.parametrize("first, second", [("u_wl0", "u_wl1"), ("u_wl1", "u_wl0")])
def test_worst_gating_hold_in_either_order(first, second):
    text = set_line(BASE, f"gating {first} ", gating_line(first, 4.8, 0.45, 5.0, 5.3))
    text = set_line(text, f"gating {second} ", gating_line(second, 4.8, 0.45, 4.9, 5.3))
    value, cell = judged(text).gating[("hold", "wordline")]
    assert cell == second and value == pytest.approx(0.1)


def test_gating_without_an_arrival_fails():
    text = set_line(BASE, "gating u_in0_1 ", "gating u_in0_1 B none")
    with pytest.raises(margins.MarginError, match="no arrival at u_in0_1/B"):
        margins.parse(text)


@pytest.mark.parametrize("section", ["order", "paths", "gating", "margins"])
def test_missing_section_fails(section):
    lines = BASE.splitlines()
    begin = lines.index(f"section {section}")
    end = lines.index(f"end {section}")
    text = "\n".join(lines[:begin] + lines[end + 1:]) + "\n"
    with pytest.raises(margins.MarginError, match=f"no {section} section"):
        margins.parse(text)


def test_unparsed_line_fails():
    text = BASE.replace("end margins", "margin u_or0 somewhere\nend margins")
    with pytest.raises(margins.MarginError, match="unparsed line"):
        margins.parse(text)


def test_garbled_number_fails():
    text = set_line(BASE, "margin u_or0 ardom_or16_footed_1 A7 fall",
                    "margin u_or0 ardom_or16_footed_1 A7 fall 4.0 nan 0.05 0.02")
    with pytest.raises(margins.MarginError, match="not finite"):
        margins.parse(text)


def test_missing_input_fails():
    lines = [line for line in BASE.splitlines() if not line.startswith("margin u_or0 ardom_or16_footed_1 A12 rise")]
    with pytest.raises(margins.MarginError, match="lacks A12 rise"):
        margins.parse("\n".join(lines))


def test_unconnected_input_fails():
    text = set_line(BASE, "margin u_or0 ardom_or16_footed_1 A7 fall", "margin u_or0 ardom_or16_footed_1 A7 none")
    with pytest.raises(margins.MarginError, match="no clock path"):
        margins.parse(text)


def test_missing_report_fails(tmp_path, capsys):
    status = margins.main(["--corner", "tt", "--netlist", "x.v", "--out", str(tmp_path),
                           "--report", str(tmp_path / "none.txt")])
    assert status == 1 and "FAIL" in capsys.readouterr().out


def test_report_of_another_corner_fails(tmp_path, capsys):
    report = tmp_path / "margins.txt"
    report.write_text(BASE)
    assert margins.main(["--corner", "ss", "--netlist", "x.v", "--out", str(tmp_path), "--report", str(report)]) == 1
    assert margins.main(["--corner", "tt", "--netlist", "x.v", "--out", str(tmp_path), "--report", str(report)]) == 0
