import math

import pytest

from ardom import spice
from ardom.spice import SpiceError

from conftest import CASES

DECKS = CASES / "spice"


def _run(tmp_path, name, expect):
    return spice.run((DECKS / f"{name}.sp").read_text(), tmp_path / name, name, expect)


def test_rc_step_and_divider(tmp_path):
    figures = _run(tmp_path, "rc_step", ["tpd", "divider"])
    assert figures["tpd"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.02)
    assert figures["divider"] == pytest.approx(1.2 * 2 / 3, rel=1e-6)
    assert (tmp_path / "rc_step" / "rc_step.out").is_file()


def test_unknown_element(tmp_path):
    with pytest.raises(SpiceError, match=r"unknown_element\.sp: ngspice exited with status 1"):
        _run(tmp_path, "unknown_element", ["divider"])


def test_syntax_error_in_control_block(tmp_path):
    with pytest.raises(SpiceError, match=r"bad_control\.sp: .* output line \d+: Error: RHS"):
        _run(tmp_path, "bad_control", ["divider"])


# ngspice 45 only warns that "r2 out 0" is not a valid resistor line and runs
# the deck without it, so the divider would read 1 V instead of 0.5 V
def test_element_line_without_value(tmp_path):
    with pytest.raises(SpiceError, match=r"dropped_resistor\.sp"):
        _run(tmp_path, "dropped_resistor", ["divider"])


def test_measure_that_never_triggers(tmp_path):
    with pytest.raises(SpiceError, match=r"no_trigger\.sp: .* output line \d+: meas tran tpd .* failed"):
        _run(tmp_path, "no_trigger", ["tpd"])


def test_figure_never_printed(tmp_path):
    with pytest.raises(SpiceError, match=r"rc_step\.sp: no value printed for tau"):
        _run(tmp_path, "rc_step", ["tpd", "tau"])


@pytest.mark.parametrize("name, value", [("garbled_dots", "1.2.3"), ("garbled_nan", "nan")])
def test_garbled_figure(tmp_path, name, value):
    with pytest.raises(SpiceError, match=rf"{name}\.sp: x is not a number at output line \d+: x = {value}"):
        _run(tmp_path, name, ["x"])


# parsing text alone

def test_measure_report_is_skipped():
    text = "tpd = 1.2e-10 targ= 3e-10 trig= 1.8e-10\ntpd = 1.2E-10\n"
    assert spice.parse(text, "probe.sp", ["tpd"]) == {"tpd": 1.2e-10}
    assert spice.parse(text, "probe.sp") == {"tpd": 1.2e-10}


def test_measure_report_alone_is_no_figure():
    with pytest.raises(SpiceError, match=r"probe\.sp: no value printed for tpd"):
        spice.parse("tpd = 1.2e-10 targ= 3e-10 trig= 1.8e-10\n", "probe.sp", ["tpd"])


def test_error_line_names_its_number():
    with pytest.raises(SpiceError, match=r"probe\.sp: .* output line 2: Error: no such vector v\(y\)"):
        spice.parse("x = 1\nError: no such vector v(y)\n", "probe.sp", ["x"])
