"""The long-evaluation deck on a stand-in gate whose X and D follow set levels."""

import math

import pytest

from ardom import spice

from conftest import ROOT

BENCH = ROOT / "benches" / "evaluates.sp"
FIGURE = "diode_evaluate_x_pct"
TPD = "diode_evaluate_tpd_ps"

# X follows CLK and each input at a set fraction of VDD for each input and cycle, through an RC
# of its own (1 pF, a0_r and a15_r ohms); D is VDD in precharge and half of it in evaluation, or
# stays low from the first read on when told to.
STAND_IN = """
.subckt ardom_or16_diode_1 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK X VDD VSS
+ a0_first=1 a0_second=1 a15_first=1 a15_second=1 stuck=0 a0_r=1 a15_r=1
B0 x0 VSS V = v(CLK) / v(VDD) * v(A0) * (time < 21.1n ? a0_first : a0_second)
R0 x0 y0 {a0_r}
C0 y0 VSS 1p
B15 x15 VSS V = v(CLK) / v(VDD) * v(A15) * (time < 21.1n ? a15_first : a15_second)
R15 x15 y15 {a15_r}
C15 y15 VSS 1p
Bx X VSS V = v(y0) + v(y15)
Bd D VSS V = (stuck > 0 && time > 2n) ? 0 : v(VDD) - 0.5 * v(CLK)
.ends
"""


def run(tmp_path, figure=FIGURE, **levels):
    lines = BENCH.read_text().splitlines()
    body = [line.replace("ardom_or16_diode_1", "ardom_or16_diode_1 " + " ".join(
        f"{name}={value}" for name, value in levels.items())) if line.startswith("Xdiode") else line
        for line in lines[1:]]
    deck = "\n".join([lines[0], ".param vdd=1.2", STAND_IN] + body)
    return spice.run(deck, tmp_path / "evaluates", "evaluates", [figure])[figure]


def test_full_reads_give_the_supply(tmp_path):
    assert run(tmp_path) == pytest.approx(100, abs=0.1)


def test_level_just_under_half(tmp_path):
    assert run(tmp_path, a0_first=0.49, a0_second=0.49, a15_first=0.49, a15_second=0.49) == \
        pytest.approx(49, abs=0.1)


@pytest.mark.parametrize("levels", [dict(a0_first=0.3, a15_first=0.6), dict(a0_first=0.6, a15_first=0.3)])
def test_lower_of_the_two_inputs_in_both_orders(tmp_path, levels):
    assert run(tmp_path, **levels) == pytest.approx(30, abs=0.1)


@pytest.mark.parametrize("levels", [dict(a0_first=0.4, a0_second=0.7), dict(a0_first=0.7, a0_second=0.4)])
def test_lower_of_the_two_cycles_in_both_orders(tmp_path, levels):
    assert run(tmp_path, **levels) == pytest.approx(40, abs=0.1)


def test_d_left_low_before_the_second_read_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match=FIGURE):
        run(tmp_path, stuck=1)


# An RC of 400 ps behind a 50 ps ramp reaches half its step 277.4 ps after the ramp's middle
# (1 - (tau/T)(exp(T/tau) - 1)exp(-t/tau) = 1/2), against 400 ps x ln 2 = 277.3 ps for a step.
@pytest.mark.parametrize("resistors", [dict(a0_r=200, a15_r=400), dict(a0_r=400, a15_r=200)])
def test_slowest_read_of_two_rc_inputs_in_both_orders(tmp_path, resistors):
    assert run(tmp_path, TPD, **resistors) == pytest.approx(400 * math.log(2), abs=1)


def test_read_that_stays_under_half_gives_no_delay(tmp_path):
    with pytest.raises(spice.SpiceError, match=TPD):
        run(tmp_path, TPD, a15_second=0.45)
