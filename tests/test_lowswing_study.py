import importlib.util
import itertools

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("lowswing_start", ROOT / "sizing" / "lowswing_start.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# a sizing that meets every row at every corner and level
GOOD = {"vref_run_pct": 85.0, "e_low_mV": 50.0, "d_low_pct": 50.0, "tpd_ps": 140.0, "eval_fJ": 40.0,
        "standby_nW": 0.5, "standby_drift_pct": 0.0, "droop_mV": 3.0, "keeper_ratio": 4.0,
        "vref_idle_pct": 90.0, "una_mV": None, "checks_failed": 0.0}


def results(**changes):
    """Figures for every corner and level; a change is (corner, level, figure): value."""
    table = {key: dict(GOOD) for key in itertools.product(study.CORNERS, study.LEVELS)}
    for (corner, level, figure), value in changes.get("at", {}).items():
        table[corner, level][figure] = value
    return table


@pytest.mark.parametrize("values, pick, expected", [([1.0, 2.0], max, 2.0), ([2.0, 1.0], max, 2.0),
                                                    ([1.0, 2.0], min, 1.0), ([2.0, 1.0], min, 1.0)])
def test_worst_in_both_orders(values, pick, expected):
    assert study.worst([{"x": v} for v in values], "x", pick) == expected


def test_a_missing_figure_is_no_worst():
    assert study.worst([{"x": 1.0}, {"x": None}], "x", max) is None


@pytest.mark.parametrize("slow", ["idle", "busy"])
def test_the_slower_level_counts(slow):
    table = study.summary(results(at={("tt", slow, "tpd_ps"): 170.0}))
    assert table["tt"]["tpd_ps"] == 170.0


def test_a_sizing_inside_every_row_misses_none():
    assert study.misses(study.summary(results())) == []


@pytest.mark.parametrize("corner, figure, value, row", [
    ("tt", "tpd_ps", 160.1, "tpd_ps"), ("ss", "tpd_ps", 260.1, "tpd_ps"),
    ("tt", "eval_fJ", 80.1, "eval_fJ"), ("tt", "standby_nW", 1.51, "standby_nW"),
    ("ff_hot", "standby_nW", 150.1, "standby_nW"), ("ss", "droop_mV", 120.1, "droop_mV"),
    ("tt", "d_low_pct", 29.9, "swing_low_pct"), ("ff_hot", "d_low_pct", 70.1, "swing_high_pct"),
    ("ss", "keeper_ratio", 1.99, "keeper_low"), ("tt", "keeper_ratio", 20.1, "keeper_high"),
    ("ss", "vref_idle_pct", 95.1, "vref_idle_pct"), ("ff_hot", "vref_run_pct", 44.9, "vref_busy_min_pct")])
def test_a_figure_just_past_its_limit_is_a_miss(corner, figure, value, row):
    level = "busy" if figure == "vref_run_pct" else "idle"
    missed = study.misses(study.summary(results(at={(corner, level, figure): value})))
    assert [(c, f) for c, f, _, _ in missed] == [(corner, row)]


def test_a_figure_at_its_limit_is_met():
    changes = {("tt", "idle", "tpd_ps"): 160.0, ("ss", "idle", "vref_idle_pct"): 95.0,
               ("tt", "idle", "d_low_pct"): 30.0, ("ff_hot", "busy", "vref_run_pct"): 45.0}
    assert study.misses(study.summary(results(at=changes))) == []


def test_a_delay_that_never_came_is_a_miss_and_costs_more_than_a_slow_one():
    slow = study.summary(results(at={("tt", "idle", "tpd_ps"): 400.0}))
    never = study.summary(results(at={("tt", "idle", "tpd_ps"): None}))
    assert ("tt", "tpd_ps", None, 160) in study.misses(never)
    assert study.score(never) > study.score(slow)


def test_the_table_before_the_redesign_is_read_in_the_study_keys(tmp_path, monkeypatch):
    # the study's gate has MEP; the table before the redesign drew it at 0.30 um
    text = (ROOT / "sizing" / "or16.toml").read_text()
    table = tmp_path / "or16.toml"
    table.write_text(text.replace("e_precharge_n_width = 0.30\n", "e_precharge_width = 0.30\n"))
    monkeypatch.setattr(study, "TABLE", table)
    size = study.committed()
    assert set(size) == set(study.START)
    assert size["nme"] == 2 and size["lmf"] == 0.30


def test_the_drawn_table_without_mep_stops_the_drawn_run():
    with pytest.raises(SystemExit, match=r"\[lowswing\] e_precharge_width"):
        study.committed()


def test_a_table_without_a_key_stops_the_drawn_run(tmp_path, monkeypatch):
    text = (ROOT / "sizing" / "or16.toml").read_text().replace("e_hold_length = 0.50\n", "")
    table = tmp_path / "or16.toml"
    table.write_text(text)
    monkeypatch.setattr(study, "TABLE", table)
    with pytest.raises(SystemExit, match=r"\[lowswing\] e_hold_length"):
        study.committed()
