import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "sizing" / "lowswing_candidates.py"
spec = importlib.util.spec_from_file_location("lowswing_candidates", SCRIPT)
candidates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(candidates)

LIMITS = candidates.rows_of_specification()

# a candidate's figures at two VREF points that meet every row
GOOD = {"tpd_ps": {"tt": 150, "ss": 250, "ff_hot": 100}, "eval_fJ": {"tt": 60, "ss": 50, "ff_hot": 80},
        "standby_nW": {"tt": 1.0, "ss": 5, "ff_hot": 140}, "una_mV": {"tt": 500, "ss": 600, "ff_hot": 300},
        "droop_mV": {"tt": 10, "ss": 10, "ff_hot": 10}, "dyn_min_pct": {"tt": 40, "ss": 40, "ff_hot": 40},
        "area_um2": {"layout": 61.7}}


def figures(changes=None):
    values = {}
    for vref in (80, 90):
        for figure, corners in GOOD.items():
            for corner, value in corners.items():
                values[(vref, corner, figure)] = value
    values.update(changes or {})
    return values


def test_rows_come_from_the_specification():
    names = {row.name for row in LIMITS}
    assert "lowswing_swing" in names and "lowswing_delay_ss" in names
    assert "lowswing_keeper_ratio" not in names and "lowswing_area" in names
    swing = next(row for row in LIMITS if row.name == "lowswing_swing")
    assert (swing.low, swing.high, swing.corners) == (30, 70, ("tt", "ss", "ff_hot"))


def test_every_row_met():
    met, _ = candidates.score(figures(), LIMITS)
    assert len(met) == len(LIMITS)


def test_a_row_missed_at_one_end_of_the_band():
    met, worst = candidates.score(figures({(90, "ss", "tpd_ps"): 260.1}), LIMITS)
    assert "lowswing_delay_ss" not in met and worst["lowswing_delay_ss"] == 260.1
    met, _ = candidates.score(figures({(90, "ss", "tpd_ps"): 260.0}), LIMITS)
    assert "lowswing_delay_ss" in met


def test_area_just_past_its_row():
    met, _ = candidates.score(figures({(80, "layout", "area_um2"): 80.07}), LIMITS)
    assert "lowswing_area" not in met


def test_swing_just_below_its_band():
    met, worst = candidates.score(figures({(80, "ff_hot", "dyn_min_pct"): 29.9}), LIMITS)
    assert "lowswing_swing" not in met and worst["lowswing_swing"] == (29.9, 40)


def test_a_read_that_does_not_evaluate_misses_the_delay_row():
    values = figures()
    del values[(80, "ss", "tpd_ps")]
    values[(80, "ss", "tpd_x_pct")] = 62.0
    met, worst = candidates.score(values, LIMITS)
    assert "lowswing_delay_ss" not in met and worst["lowswing_delay_ss"] == float("inf")


def test_una_too_slow_to_follow_is_a_bound():
    values = figures()
    del values[(80, "tt", "una_mV")]
    values[(80, "tt", "una_above_mV")] = 1200.0
    met, worst = candidates.score(values, LIMITS)
    assert "lowswing_una_tt" in met


def test_missing_figure_stops_the_study():
    values = figures()
    del values[(80, "tt", "eval_fJ")]
    with pytest.raises(candidates.CandidateError, match="weak: no eval_fJ at tt and VREF 80%"):
        candidates.rank({"weak": (values, True)}, LIMITS)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_more_rows_ranks_first_in_either_order(order):
    worse = figures({(80, "tt", "eval_fJ"): 120})
    results = {"a": (figures(), True), "b": (worse, True)}
    results = {name: results[name] for name in order}
    assert candidates.rank(results, LIMITS) == ["a", "b"]


def test_a_candidate_that_fails_logic_is_not_ranked():
    results = {"a": (figures(), False), "b": (figures({(80, "tt", "eval_fJ"): 120}), True)}
    assert candidates.rank(results, LIMITS) == ["b"]


def test_a_tie_goes_to_the_lower_energy():
    results = {"a": (figures({(80, "tt", "eval_fJ"): 70}), True), "b": (figures({(90, "tt", "eval_fJ"): 65}), True)}
    assert candidates.rank(results, LIMITS) == ["b", "a"]


def test_a_tie_of_slow_candidates_goes_to_the_lower_delay():
    slow_a = figures({(80, "tt", "tpd_ps"): 300})
    slow_b = figures({(80, "tt", "tpd_ps"): 250})
    assert candidates.rank({"a": (slow_a, True), "b": (slow_b, True)}, LIMITS) == ["b", "a"]
