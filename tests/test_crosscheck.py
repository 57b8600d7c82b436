import json
import shutil
from types import SimpleNamespace

import pytest

from ardom.crosscheck import kind_of, main

from conftest import CASES


@pytest.fixture
def case(tmp_path):
    source = CASES / "crosscheck"
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    shutil.copy(source / "report.json", signoff)
    for deck in (source / "decks").glob("*.txt"):
        bench, corner = deck.stem.split(".")
        (signoff / "spec" / bench / corner).mkdir(parents=True)
        shutil.copy(deck, signoff / "spec" / bench / corner / "run.log")
    shutil.copy(source / "measure.csv", tmp_path)
    shutil.copy(source / "pending", tmp_path)
    return SimpleNamespace(measured=tmp_path / "measure.csv", signoff=signoff, pending=tmp_path / "pending")


def run(case, capsys):
    code = main(["--measured", str(case.measured), "--signoff", str(case.signoff),
                 "--pending", str(case.pending)])
    out, err = capsys.readouterr()
    return code, out, err


def column(out, cell, corner, figure, name):
    lines = out.splitlines()
    start = lines[0].index(name)
    for line in lines[1:]:
        if line.split()[:3] == [cell, corner, figure]:
            return line[start:].split("  ")[0].strip()
    raise AssertionError(f"no row for {cell} {corner} {figure}")


def status(out, cell, corner, figure):
    return column(out, cell, corner, figure, "status")


def set_value(case, cell, corner, figure, value):
    start = f"{cell},{corner},{figure},"
    lines = case.measured.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    unit = lines[index].rsplit(",", 1)[1]
    lines[index] = f"{start}{value},{unit}"
    case.measured.write_text("\n".join(lines) + "\n")


def append(path, text):
    path.write_text(path.read_text() + text)


def log(case, bench, corner):
    return case.signoff / "spec" / bench / corner / "run.log"


# agreement at every kind

def test_inputs_as_written_agree(case, capsys):
    code, out, err = run(case, capsys)
    assert code == 0, err
    assert out.splitlines()[-1] == "crosscheck: 11 compared, 0 missed (0 listed)"
    assert status(out, "ardom_or16_lowswing_1", "tt", "kbias_idle_pct") == "not compared"
    assert status(out, "ardom_or16_lowswing_1", "tt", "vref_idle_pct") == "agrees"
    assert status(out, "ardom_or16_diode_1", "ss", "tpd_x_pct") == "agrees"
    assert status(out, "ardom_or16_diode_1", "tt", "tpd_ps") == "agrees"


@pytest.mark.parametrize("figure", ["tpd_ps", "tpd_fall_ps", "eval_fJ", "idle_fJ", "standby_nW",
                                    "standby_clk_high_nW", "una_mV", "una_busy_mV", "droop_mV",
                                    "droop_100ns_mV", "dyn_min_pct", "dyn_min_ff_pct", "late_x_mV",
                                    "late_dloss_mV", "tpd_first_ps", "tpd_settled_busy_ps", "tpd_long_ps",
                                    "tpd_x_pct", "tpd_x_busy_pct", "tpd_long_x_pct", "vref_idle_pct",
                                    "vref_busy_pct", "vref_top_pct", "kbias_top_pct"])
def test_every_figure_name_has_a_bench(figure):
    assert kind_of(figure) is not None


@pytest.mark.parametrize("figure", ["kbias_idle_pct", "tpd_ns", "late_y_mV", "una_V", "area_um2"])
def test_other_figures_are_not_compared(figure):
    assert kind_of(figure) is None


# cell, corner, figure, deck value, just inside, just past
# The 50 ps delay is held by the 2 ps bound and the 300 ps delay by the 2% one.
LIMITS = [
    ("ardom_or16_footed_1", "tt", "tpd_ps", 50, 1.9, 2.1),
    ("ardom_or16_footed_1", "ss", "tpd_ps", 300, 5.9, 6.1),
    ("ardom_or16_footed_1", "tt", "eval_fJ", 80, 3.9, 4.1),
    ("ardom_or16_footed_1", "ff_hot", "standby_nW", 100, 9.9, 10.1),
    ("ardom_or16_footed_1", "tt", "una_mV", 450, 9.9, 10.1),
    ("ardom_or16_footed_1", "tt", "droop_mV", 80, 9.9, 10.1),
    ("ardom_or16_lowswing_1", "tt", "dyn_min_pct", 50, 1.9, 2.1),
    ("ardom_or16_lowswing_1", "tt", "late_x_mV", 100, 9.9, 10.1),
    ("ardom_or16_diode_1", "ss", "tpd_x_pct", 12, 1.9, 2.1),
    ("ardom_or16_lowswing_1", "tt", "vref_idle_pct", 50, 1.9, 2.1),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("cell, corner, figure, deck, inside, past", LIMITS,
                         ids=[f"{row[2]}@{row[3]}" for row in LIMITS])
def test_tolerance_edges(case, capsys, sign, cell, corner, figure, deck, inside, past):
    set_value(case, cell, corner, figure, round(deck + sign * inside, 6))
    code, out, err = run(case, capsys)
    assert code == 0, err
    assert status(out, cell, corner, figure) == "agrees"

    set_value(case, cell, corner, figure, round(deck + sign * past, 6))
    code, out, _ = run(case, capsys)
    assert code == 1
    assert status(out, cell, corner, figure) == "MISSED"
    assert out.splitlines()[-1] == "crosscheck: 11 compared, 1 missed (0 listed)"


def test_two_percent_alone_would_miss_at_50_ps(case, capsys):
    set_value(case, "ardom_or16_footed_1", "tt", "tpd_ps", 48.1)
    code, out, _ = run(case, capsys)
    assert code == 0
    assert column(out, "ardom_or16_footed_1", "tt", "tpd_ps", "tolerance") == "2 ps"
    assert column(out, "ardom_or16_footed_1", "ss", "tpd_ps", "tolerance") == "6 ps"


# known misses

def test_listed_miss_passes(case, capsys):
    set_value(case, "ardom_or16_footed_1", "tt", "tpd_ps", 53)
    append(case.pending, "plan:figure_checks:footed_tpd_ps_*   the delay bench loads X more\n")
    code, out, err = run(case, capsys)
    assert code == 0, err
    assert status(out, "ardom_or16_footed_1", "tt", "tpd_ps") == "missed, listed"
    assert out.splitlines()[-1] == "crosscheck: 11 compared, 1 missed (1 listed)"


def test_listed_row_without_a_miss_fails(case, capsys):
    append(case.pending, "plan:figure_checks:footed_tpd_ps_*   the delay bench loads X more\n")
    code, _, err = run(case, capsys)
    assert code == 1
    assert f"{case.pending}:3:" in err and "must be removed" in err


def test_bare_row_lists_every_miss(case, capsys):
    set_value(case, "ardom_or16_lowswing_1", "tt", "late_x_mV", 120)
    append(case.pending, "plan:figure_checks   no figure is compared yet\n")
    code, out, err = run(case, capsys)
    assert code == 0, err
    assert status(out, "ardom_or16_lowswing_1", "tt", "late_x_mV") == "missed, listed"


def test_bare_row_without_a_miss_fails(case, capsys):
    append(case.pending, "plan:figure_checks   no figure is compared yet\n")
    code, _, err = run(case, capsys)
    assert code == 1
    assert f"{case.pending}:3:" in err


def test_row_for_another_corner_does_not_list(case, capsys):
    set_value(case, "ardom_or16_footed_1", "tt", "tpd_ps", 53)
    append(case.pending, "plan:figure_checks:footed_tpd_ps_ss   the slow corner only\n")
    code, out, err = run(case, capsys)
    assert code == 1
    assert status(out, "ardom_or16_footed_1", "tt", "tpd_ps") == "MISSED"
    assert f"{case.pending}:3:" in err


# signoff's report folder

def test_missing_report(case, capsys):
    (case.signoff / "report.json").unlink()
    code, out, err = run(case, capsys)
    assert code == 1 and out == ""
    assert str(case.signoff / "report.json") in err


def test_garbled_report(case, capsys):
    (case.signoff / "report.json").write_text('{"checks": {\n  "spec": }\n')
    code, _, err = run(case, capsys)
    assert code == 1
    assert f"{case.signoff / 'report.json'}:2:" in err


def test_report_without_spec_check(case, capsys):
    (case.signoff / "report.json").write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    code, _, err = run(case, capsys)
    assert code == 1
    assert str(case.signoff / "report.json") in err and "checks.spec" in err


def test_missing_log(case, capsys):
    log(case, "hold", "tt").unlink()
    code, out, err = run(case, capsys)
    assert code == 1 and out == ""
    assert str(log(case, "hold", "tt")) in err


def test_name_printed_twice(case, capsys):
    append(log(case, "una", "tt"), "footed_una_mV = 450\n")
    code, _, err = run(case, capsys)
    assert code == 1
    assert f"{log(case, 'una', 'tt')}:14:" in err and "more than once" in err


def test_name_missing_from_log(case, capsys):
    path = log(case, "energy", "tt")
    path.write_text(path.read_text().replace("footed_eval_fJ = 80\n", ""))
    code, _, err = run(case, capsys)
    assert code == 1
    assert str(path) in err and "footed_eval_fJ" in err


def test_meas_report_is_not_a_figure(case, capsys):
    path = log(case, "delay", "tt")
    path.write_text(path.read_text().replace("footed_tpd_ps = 50\n", ""))
    code, _, err = run(case, capsys)
    assert code == 1
    assert str(path) in err and "footed_tpd_ps is not printed" in err


def test_deck_value_that_is_not_a_number(case, capsys):
    path = log(case, "swing", "tt")
    path.write_text(path.read_text().replace("lowswing_dyn_min_pct = 50", "lowswing_dyn_min_pct = nan"))
    code, _, err = run(case, capsys)
    assert code == 1
    assert f"{path}:8:" in err


# ARDOM's CSV

@pytest.mark.parametrize("row, words", [
    ("ardom_or16_footed_1,tt,tpd_ps,50", "4 fields"),
    ("ardom_or16_footed_1,tt,hold_ps,50,ps,extra", "6 fields"),
    ("ardom_or16_footed_1,tt,hold_ps,fast,ps", "not a finite number"),
    ("ardom_or16_footed_1,tt,hold_ps,nan,ps", "not a finite number"),
    ("ardom_or16_footed_1,tt,hold_ps,1e999,ps", "not a finite number"),
    ("ardom_or16_footed_1,tt,hold_ps,,ps", "not a finite number"),
    ("ardom_or16_footed_1,tt,tpd_ps,51,ps", "repeated from line 3"),
    ("ardom_or16_nand_1,tt,tpd_ps,50,ps", "unknown cell"),
    ("ardom_or8_footed_1,tt,tpd_ps,50,ps", "unknown cell"),
    ("ardom_or16_footed_1,ff,tpd_ps,50,ps", "unknown corner"),
    ("ardom_or16_footed_1,tt,,50,ps", "no name"),
], ids=["short", "long", "word", "nan", "overflow", "empty", "repeated", "cell", "width", "corner",
        "figure"])
def test_bad_csv_row(case, capsys, row, words):
    append(case.measured, row + "\n")
    code, out, err = run(case, capsys)
    assert code == 1 and out == ""
    assert f"{case.measured}:15:" in err and words in err


def test_csv_without_title(case, capsys):
    lines = case.measured.read_text().splitlines()
    case.measured.write_text("\n".join(lines[1:]) + "\n")
    code, _, err = run(case, capsys)
    assert code == 1
    assert f"{case.measured}:1:" in err


def test_csv_without_compared_figures(case, capsys):
    lines = case.measured.read_text().splitlines()
    case.measured.write_text("\n".join(lines[:2] + lines[-1:]) + "\n")
    code, _, err = run(case, capsys)
    assert code == 1
    assert str(case.measured) in err


def test_missing_csv(case, capsys):
    case.measured.unlink()
    code, _, err = run(case, capsys)
    assert code == 1
    assert str(case.measured) in err


def test_missing_pending_list(case, capsys):
    case.pending.unlink()
    code, _, err = run(case, capsys)
    assert code == 1
    assert str(case.pending) in err


def test_corner_that_signoff_did_not_run_is_named(case, capsys):
    shutil.rmtree(log(case, "hold", "tt").parent)
    _, out, _ = run(case, capsys)
    assert "signoff ran no hold deck at tt" in out
