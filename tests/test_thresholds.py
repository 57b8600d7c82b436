import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("thresholds", ROOT / "sizing" / "thresholds.py")
thresholds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thresholds)


def test_both_thresholds_read():
    found = thresholds.figures("me_vgs = 4.1e-01\nmop_vgs = 0.408\n", "tt")
    assert found == {"me_vgs": 0.41, "mop_vgs": 0.408}
    row = thresholds.row("tt", found)
    assert (row["sum_mV"], row["sum_pct"]) == ("818.0", "68.2")


@pytest.mark.parametrize("text", [
    "me_vgs = 0.41\n",                       # MOP's line missing
    "me_vgs = 0.41\nmop_vgs = \n",           # the meas found no crossing
    "me_vgs = 0.41\nmop_vgs = 0.4x\n",       # garbled
    "me_vgs = 0.41\nmop_vgs = 1.3\n",        # past VDD at tt
    "me_vgs = -0.01\nmop_vgs = 0.4\n",       # below 0
])
def test_a_missing_or_garbled_threshold_fails(text):
    with pytest.raises(thresholds.ThresholdError):
        thresholds.figures(text, "tt")


@pytest.mark.parametrize("ratios, agree", [
    ((1.0, 0.981), True), ((1.019, 1.0), True), ((0.979, 1.0), False), ((1.0, 1.021), False),
])
def test_second_simulation_within_two_percent(ratios, agree):
    assert thresholds.agrees(*ratios) is agree
