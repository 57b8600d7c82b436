import json
import re
from pathlib import Path

import pytest

from ardom import block, margins


def test_coupling_classes():
    sums = block.classes({"clk": 0.1, "clknet_leaf_1_clk": 0.2, "clkg": 0.3, "clknet_0_clkg": 0.05,
                          "wordline[3]": 0.4, "clknet_1_0__leaf_wordline[3]": 0.01, "in2[7]": 0.5,
                          "x[2]": 0.6, "vref": 0.7})
    assert sums["clock tree"] == pytest.approx(0.3)
    assert sums["clkg"] == pytest.approx(0.35)
    assert sums["wordlines"] == pytest.approx(0.41)
    assert sums["gate inputs"] == pytest.approx(0.5)
    assert sums["gate outputs"] == pytest.approx(0.6)
    assert sums["other"] == pytest.approx(0.7)


def metrics(tmp_path, **changes):
    values = {"finish__design__die__area": 28301.3, "finish__design__core__area": 17088.0,
              "finish__design__instance__area__stdcell": 8743.6,
              "finish__design__instance__utilization__stdcell": 0.512}
    values.update(changes)
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({key: value for key, value in values.items() if value is not None}))
    return path


def test_size(tmp_path):
    assert block.size(metrics(tmp_path)) == {"die_um2": 28301.3, "core_um2": 17088.0, "cells_um2": 8743.6,
                                             "utilisation": 0.512}


def test_size_without_a_figure_fails(tmp_path):
    with pytest.raises(block.BlockError, match="utilization"):
        block.size(metrics(tmp_path, finish__design__instance__utilization__stdcell=None))


def test_size_with_a_text_figure_fails(tmp_path):
    with pytest.raises(block.BlockError, match="core"):
        block.size(metrics(tmp_path, finish__design__core__area="ERR"))


def test_size_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text("{ not json")
    with pytest.raises(block.BlockError, match="can't be read"):
        block.size(path)


def test_missing_results_fail(tmp_path, capsys):
    assert block.main(["--results", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "block: FAIL" in capsys.readouterr().out


REPORT = margins.parse((Path(__file__).parent / "cases" / "block" / "margins_tt.txt").read_text())


def probe_log(rise, fall):
    return f"read-back: PASS, 16 words\nprobe u_or0 A5 rise {rise}\nprobe u_or0 A5 fall {fall}\n"


def sta_margin(edge):
    return next(m.margin for m in REPORT.margins if m.gate == "u_or0" and m.pin == "A5" and m.edge == edge)


def test_probe_agrees_with_sta():
    failures, rows = block.compare(block.probes(probe_log(sta_margin("rise") + 0.02, sta_margin("fall") - 0.02)),
                                   REPORT)
    assert failures == [] and len(rows) == 2


def test_probe_just_past_the_tolerance_fails():
    rise = sta_margin("rise")
    allowed = max(block.PROBE_TOLERANCE_NS, block.PROBE_SHARE * rise)
    failures, _ = block.compare(block.probes(probe_log(rise + allowed + 0.001, sta_margin("fall"))), REPORT)
    assert len(failures) == 1 and "A5 rise" in failures[0]


def test_swapped_edges_fail():
    failures, _ = block.compare(block.probes(probe_log(sta_margin("fall"), sta_margin("rise"))), REPORT)
    assert len(failures) == 2


def test_probe_of_twice_the_margin_fails():
    failures, _ = block.compare(block.probes(probe_log(2 * sta_margin("rise"), sta_margin("fall"))), REPORT)
    assert len(failures) == 1


def test_missing_or_garbled_probe_fails():
    with pytest.raises(block.BlockError, match="no probe"):
        block.probes("read-back: PASS, 16 words\nprobe u_or0 A5 rise 0.3\n")
    with pytest.raises(block.BlockError, match="unread probe"):
        block.probes("probe u_or0 A5 rise 0.3O\nprobe u_or0 A5 fall 0.1\n")


def test_probe_at_a_pin_sta_lacks_fails():
    with pytest.raises(block.BlockError, match="no margin"):
        block.compare({("u_or7", "A5", "rise"): 0.3, ("u_or7", "A5", "fall"): 0.1}, REPORT)


def test_revision_names_the_commit():
    from ardom.revision import revision
    assert re.fullmatch(r"[0-9a-f]{7,}\+?", revision())
