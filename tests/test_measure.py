import math
import re
from pathlib import Path

import pytest

from ardom import benches, spice
from ardom.benches import Gate, MeasureError
from ardom.spice import SpiceError

from conftest import CASES, ROOT

STAND_INS = CASES / "measure"
INPUTS = tuple(f"A{i}" for i in range(16))
RAMP = benches.RAMP_PS * 1e-12


def stand_in(tmp_path, name, values=None, standby_us=1):
    text = (STAND_INS / f"{name}.spice").read_text()
    for key, value in (values or {}).items():
        text = text.replace("{" + key + "}", str(value))
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return Gate(name, path, INPUTS, standby_us=standby_us)


def rc_delay(rc):
    """50% to 50% delay of an RC stage driven by a straight ramp of RAMP."""
    crossing = rc * math.log(2 * rc * (math.exp(RAMP / rc) - 1) / RAMP)
    return (crossing - RAMP / 2) * 1e12


# hand calculations

@pytest.mark.parametrize("r0, r15", [(250, 100), (100, 250)])
def test_delay_of_rc_stage_takes_the_slower_input(tmp_path, r0, r15):
    gate = stand_in(tmp_path, "rc_gate", {"r0": r0, "r15": r15})
    figures = benches.delay(gate, "tt", tmp_path / "runs")
    slower = max(r0, r15) * 1e-12
    assert figures["tpd_ps"] == pytest.approx(rc_delay(slower), rel=0.01)
    assert 0.69 * slower * 1e12 == pytest.approx(figures["tpd_ps"], rel=0.01)


def test_energy_of_capacitor_charged_through_switch(tmp_path):
    gate = stand_in(tmp_path, "switch_gate")
    figures = benches.energy(gate, "tt", tmp_path / "runs")
    assert figures["eval_fJ"] == pytest.approx(50 * 1.2 ** 2, rel=0.02)
    assert abs(figures["idle_fJ"]) < 0.5


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_clock_share_is_charge_times_vdd(tmp_path, corner):
    # the integral of v*i over a cycle would read about zero here
    gate = stand_in(tmp_path, "clock_cap_gate")
    figures = benches.energy(gate, corner, tmp_path / "runs")
    vdd = benches.CORNERS[corner].vdd
    assert figures["idle_fJ"] == pytest.approx(20 * vdd ** 2, rel=0.02)
    assert figures["eval_fJ"] == pytest.approx(20 * vdd ** 2, rel=0.02)


@pytest.mark.parametrize("rhigh, rlow", [(1e9, 2e9), (2e9, 1e9)])
def test_standby_of_resistors_takes_the_larger_state(tmp_path, rhigh, rlow):
    gate = stand_in(tmp_path, "resistor_gate", {"rhigh": rhigh, "rlow": rlow})
    figures = benches.standby(gate, "tt", tmp_path / "runs")
    assert figures["standby_high_nW"] == pytest.approx(1.2 ** 2 / rhigh * 1e9, rel=0.01)
    assert figures["standby_low_nW"] == pytest.approx(1.2 ** 2 / rlow * 1e9, rel=0.01)
    assert figures["standby_nW"] == pytest.approx(1.2 ** 2 / min(rhigh, rlow) * 1e9, rel=0.01)


def test_una_of_threshold_element(tmp_path):
    gate = stand_in(tmp_path, "threshold_gate")
    figures = benches.una(gate, "tt", tmp_path / "runs")
    assert figures["una_mV"] == pytest.approx(500, abs=5)


def test_hold_of_slow_charge(tmp_path):
    gate = stand_in(tmp_path, "leaky_gate")
    figures = benches.hold(gate, "tt", tmp_path / "runs")
    assert figures["droop_mV"] == pytest.approx(1200 * (1 - math.exp(-100e-9 / 1e-6)), rel=0.02)


# the worse of two values

@pytest.mark.parametrize("figure, low, high, expected", [
    ("tpd_ps", 150.0, 160.0, 160.0),
    ("droop_mV", 3.0, 5.0, 5.0),
    ("una_mV", 400.0, 450.0, 400.0),
    ("dyn_min_pct", 45.0, 20.0, 20.0),
    ("dyn_min_pct", 80.0, 55.0, 80.0),
])
def test_worse_vref_in_both_orders(figure, low, high, expected):
    assert benches.worse(figure, low, high) == expected
    assert benches.worse(figure, high, low) == expected


def test_larger_state_in_both_orders():
    assert benches.larger_state(0.3, 0.09) == 0.3
    assert benches.larger_state(0.09, 0.3) == 0.3


def test_report_of_both_vrefs():
    rows = benches._report(Gate("ardom_or16_lowswing_1", Path("n"), INPUTS), "tt", "una_mV",
                           {"idle": 480.0, "busy": 455.0})
    assert rows == [("ardom_or16_lowswing_1", "tt", "una_mV", 455.0),
                    ("ardom_or16_lowswing_1", "tt", "una_idle_mV", 480.0),
                    ("ardom_or16_lowswing_1", "tt", "una_busy_mV", 455.0)]


# refusals and failures

def test_missing_netlist_names_the_deck(tmp_path):
    gate = Gate("nokit_gate", tmp_path / "absent.spice", INPUTS)
    with pytest.raises(MeasureError, match=r"delay: netlist .*absent\.spice is missing"):
        benches.delay(gate, "tt", tmp_path / "runs")


def test_failed_measure_names_the_deck_and_line(tmp_path):
    # A15 never reaches X here, so the second delay measure finds no target
    gate = stand_in(tmp_path, "threshold_gate")
    with pytest.raises(SpiceError, match=r"delay\.sp: ngspice reported a failure at output line \d+: .*rise_a15"):
        benches.delay(gate, "tt", tmp_path / "runs")


def test_garbled_line_names_the_deck_and_line(tmp_path, monkeypatch):
    text = benches.Deck.text
    monkeypatch.setattr(benches.Deck, "text",
                        lambda self: text(self).replace(".endc", "echo \"x_avg = 1.2.3\"\n.endc"))
    gate = stand_in(tmp_path, "threshold_gate")
    with pytest.raises(SpiceError, match=r"una_\S+\.sp: x_avg is not a number at output line \d+"):
        benches.una(gate, "tt", tmp_path / "runs")


def test_gate_left_discharged_is_refused(tmp_path):
    # X already high when CLK rises: the bench must not measure
    gate = stand_in(tmp_path, "leaky_gate")
    text = (STAND_INS / "leaky_gate.spice").read_text().replace("Sclock VDD n CLK VSS", "Sclock VDD n VDD VSS")
    gate.netlist.write_text(text.replace("Rleak n X 1Meg", "Rleak n X 1k"))
    with pytest.raises(MeasureError, match=r"hold\.sp: not precharged before hold .*refusing"):
        benches.hold(gate, "tt", tmp_path / "runs")


def test_unknown_corner():
    with pytest.raises(MeasureError, match="unknown corner nokit"):
        benches.measure([], ["nokit"], "unused")


def test_record_refuses_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(MeasureError, match="tpd_ps is nan"):
        benches.write_record(tmp_path / "m.csv", [("ardom_or16_footed_1", "tt", "tpd_ps", float("nan"))], "test")


# DR4 and DR7 on the footed gate

FOOTED = ROOT / "cells" / "ardom_or16_footed_1.spice"


def footed_with_footer(tmp_path, width_um):
    """The committed footed schematic with its footer redrawn as one device of WIDTH_UM."""
    lines = []
    for line in FOOTED.read_text().splitlines():
        if line.split()[:1] and line.split()[0].upper().startswith("XMFOOT") or line.startswith("MMFOOT"):
            line = re.sub(r"\bw=\S+", f"w={width_um}u", line)
            line = re.sub(r"\bng=\S+", "ng=1", line)
        lines.append(line)
    path = tmp_path / "footed.spice"
    path.write_text("\n".join(lines) + "\n")
    assert f"w={width_um}u" in path.read_text()
    return Gate("ardom_or16_footed_1", path, INPUTS, standby_us=10)


def test_wide_footer_standby_reports_the_precharged_state(tmp_path):
    gate = footed_with_footer(tmp_path, 1)
    figures = benches.standby(gate, "tt", tmp_path / "runs")
    deck = (tmp_path / "runs" / "standby" / "standby.out").read_text()
    d_high = float(re.search(r"^chk_end_high_d = (\S+)", deck, re.MULTILINE).group(1))
    assert d_high > 0.9 * 1.2
    assert figures["standby_high_nW"] > figures["standby_low_nW"]


def test_fast_hot_standby_started_discharged_is_refused(tmp_path, monkeypatch):
    gate = Gate("ardom_or16_footed_1", FOOTED, INPUTS, standby_us=10)
    entered = benches.standby(gate, "ff_hot", tmp_path / "precharged")

    # CLK high from the start and D set low: the discharged state
    text = benches.Deck.text
    monkeypatch.setattr(benches.Deck, "text", lambda self: text(self).replace(
        "Vclk_high clk_high 0 pwl(0 0 1n 0 1.05n 1.32)", "Vclk_high clk_high 0 1.32").replace(
        ".control", ".ic v(xhigh.d)=0 v(x_high)=1.32\n.control"))
    with pytest.raises(MeasureError, match=r"standby\.sp: not precharged before end_high .*refusing"):
        benches.standby(gate, "ff_hot", tmp_path / "discharged")
    assert entered["standby_high_nW"] > 50


# the busy VREF

@pytest.mark.parametrize("fraction", [benches.SETTLED_VREF, benches.BUSY_VREF])
def test_vref_just_inside_and_just_past_in_both_orders(fraction):
    floor = 0.41
    assert benches.within(floor * (1 + 0.99 * fraction), floor, fraction)
    assert benches.within(floor * (1 - 0.99 * fraction), floor, fraction)
    assert not benches.within(floor * (1 + 1.01 * fraction), floor, fraction)
    assert not benches.within(floor * (1 - 1.01 * fraction), floor, fraction)


def test_measured_cycle_away_from_the_settled_vref_is_refused():
    busy = benches.Busy(start=0.45, floor=0.41)
    benches._judge_busy({"vref_warm": 0.41 * 1.019}, busy, "delay")
    with pytest.raises(MeasureError, match="delay: VREF's lowest level .* not the settled 0.410 V"):
        benches._judge_busy({"vref_warm": 0.41 * 1.021}, busy, "delay")
