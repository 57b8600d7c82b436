import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ardom import benches, spice
from ardom.benches import Gate, MeasureError
from ardom.spice import SpiceError

from conftest import CASES, ROOT

STAND_INS = CASES / "measure"
INPUTS = tuple(f"A{i}" for i in range(16))
RAMP = benches.RAMP_PS * 1e-12
LOWSWING = Gate("ardom_or16_lowswing_1", Path("n"), INPUTS, bias=Path("b"))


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
    rows = benches._report(LOWSWING, "tt", {"una_mV": {"idle": 480.0, "busy": 455.0}})
    assert rows == [("ardom_or16_lowswing_1", "tt", "una_mV", 455.0),
                    ("ardom_or16_lowswing_1", "tt", "una_idle_mV", 480.0),
                    ("ardom_or16_lowswing_1", "tt", "una_busy_mV", 455.0)]


# refusals and failures

def test_missing_netlist_names_the_deck(tmp_path):
    gate = Gate("nokit_gate", tmp_path / "absent.spice", INPUTS)
    with pytest.raises(MeasureError, match=r"delay: netlist .*absent\.spice is missing"):
        benches.delay(gate, "tt", tmp_path / "runs")


def test_failed_measure_names_the_deck_and_line(tmp_path):
    # A15 never reaches X here, so the second delay measure of a static gate finds no target
    gate = stand_in(tmp_path, "threshold_gate")
    gate.netlist.write_text(gate.netlist.read_text().replace(" CLK X ", " X "))
    gate = Gate(gate.cell, gate.netlist, INPUTS, clock=None, dynamic=None)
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


def test_plan_of_the_delays_alone():
    jobs = benches.plan([LOWSWING], ["tt", "ss"], benches.DELAYS)
    assert sorted((kind, corner, busy) for kind, _, corner, busy in jobs) == [
        ("delay", "ss", False), ("delay", "ss", True), ("delay", "tt", False), ("delay", "tt", True),
        ("long_delay", "ss", False), ("long_delay", "tt", False)]
    assert len(benches.plan([LOWSWING], ["tt"])) == 9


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


# read trains

def drift(tmp_path, a=0.0, ramp=1e9, gain=1.0, r0=100, tau=3):
    """An RC stage on A0 whose resistance is R0 (1 + A exp(-t/TAU)) (1 + t/RAMP), in ps and ns, and
    a faster one of 50 ps on A15."""
    return stand_in(tmp_path, "drift_gate", {"r0": r0, "r15": 50, "a": a, "tau": f"{tau}n",
                                             "ramp": f"{ramp}n", "gain": gain})


def reads(*delays):
    return [benches.Read(delay, 90.0) for delay in delays]


@pytest.mark.parametrize("r0, r15", [(150, 100), (100, 150)])
def test_rc_stage_reads_the_same_in_every_cycle(tmp_path, r0, r15):
    gate = stand_in(tmp_path, "rc_gate", {"r0": r0, "r15": r15})
    run = benches.run_trains(gate, "tt", tmp_path / "runs")
    for pin, r in (("A0", r0), ("A15", r15)):
        found = [read.delay_ps for read in run.delays(pin, gate.dynamic)]
        assert len(found) == benches.TRAIN_READS
        assert found == pytest.approx([rc_delay(r * 1e-12)] * len(found), rel=0.01)
    figures = benches.delay(gate, "tt", tmp_path / "again")
    assert figures["tpd_ps"] == pytest.approx(rc_delay(max(r0, r15) * 1e-12), rel=0.01)


@pytest.mark.parametrize("a", [0.3, -0.3])
def test_converging_train_takes_the_worse_of_first_and_settled(tmp_path, a):
    # the A0 read moves by 12, 5, 2.4 and 1.2% from read to read and then settles
    figures = benches.delay(drift(tmp_path, a=a), "tt", tmp_path / "runs")
    first, settled = figures["tpd_first_ps"], figures["tpd_settled_ps"]
    assert abs(first - settled) > 0.1 * settled
    assert (first > settled) == (a > 0)
    assert figures["tpd_ps"] == max(first, settled)
    assert settled == pytest.approx(rc_delay(100e-12) * (1 + a * math.exp(-11.225 / 3)), rel=0.01)


def test_growing_train_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"delay\.sp A0 train: no read lies within 1% of the one before in 8 reads"):
        benches.delay(drift(tmp_path, ramp=10), "tt", tmp_path / "runs")


def test_read_that_never_crosses_gives_x_level(tmp_path):
    # Halfway down CLK's fall the faster A15 stage (50 ps) has fallen by (25 - 50 (1 - exp(-0.5))) / 50
    # of VDD, further than A0's, so its lower level is the figure.
    gate = drift(tmp_path, gain=0.3)
    figures = benches.delay(gate, "tt", tmp_path / "runs")
    level = 30 * (1 - (25 - 50 * (1 - math.exp(-0.5))) / 50)
    assert figures == {"tpd_x_pct": pytest.approx(level, abs=0.2)}
    rows = benches._report(gate, "tt", {name: {"idle": value} for name, value in figures.items()})
    assert [figure for _, _, figure, _ in rows] == ["tpd_x_pct"]
    assert "X 26.8%" in benches.table(rows)


def test_gate_left_high_after_a_read_is_refused(tmp_path):
    gate = stand_in(tmp_path, "latch_gate")
    with pytest.raises(MeasureError, match=r"delay\.sp A0: not precharged before the read at 3 ns .*X at 1\.2"):
        benches.delay(gate, "tt", tmp_path / "runs")


def test_settled_just_inside_and_just_past_one_percent():
    assert benches.settle(reads(100, 101.0), "t") == benches.Train(2, 100, 101.0)
    assert benches.settle(reads(100, 99.0), "t") == benches.Train(2, 100, 99.0)
    assert benches.settle(reads(100, 101.02, 102.03), "t").reads == 3
    with pytest.raises(MeasureError, match="t: no read lies within 1% .* in 2 reads"):
        benches.settle(reads(100, 101.02), "t")


def test_train_ends_at_the_first_read_that_does_not_evaluate():
    found = reads(100, 130) + [benches.Read(None, 31.0), benches.Read(None, 12.0)]
    assert benches.settle(found, "t") == benches.Train(3, x_pct=31.0)


@pytest.mark.parametrize("first, second", [((130, 100), (120, 121)), ((120, 121), (130, 100))])
def test_train_figures_in_both_orders(first, second):
    trains = [benches.Train(2, *first), benches.Train(2, *second)]
    assert benches.train_figures(trains) == {"tpd_ps": 130, "tpd_first_ps": 130, "tpd_settled_ps": 121}


@pytest.mark.parametrize("levels", [(12.0, 30.0), (30.0, 12.0)])
def test_lower_x_level_of_two_trains_in_both_orders(levels):
    trains = [benches.Train(1, x_pct=level) for level in levels]
    assert benches.train_figures(trains) == {"tpd_x_pct": 12.0}
    assert benches.train_figures([trains[0], benches.Train(2, 100, 100)]) == {"tpd_x_pct": levels[0]}


def test_crossing_just_after_the_clock_falls_is_no_evaluation():
    waves = benches.Waves({"time": [0, 1e-9, 2e-9, 3e-9], "v(x)": [0.0, 0.0, 0.5, 1.0]})
    assert waves.rising("v(x)", 0.5, 1.0, 2.0) == pytest.approx(2.0)
    assert waves.rising("v(x)", 0.5, 1.0, 1.999) is None
    assert waves.rising("v(x)", 0.25, 1.5, 2.0) is None
    assert waves.rising("v(x)", 0.25, 1.4, 2.0) == pytest.approx(1.5)


# the low-swing gate's delays at both VREFs


@pytest.mark.parametrize("idle, busy", [
    ({"tpd_ps": 160.0, "tpd_first_ps": 160.0, "tpd_settled_ps": 159.0}, {"tpd_x_pct": 40.0}),
    ({"tpd_x_pct": 40.0}, {"tpd_ps": 160.0, "tpd_first_ps": 160.0, "tpd_settled_ps": 159.0}),
])
def test_no_evaluation_at_one_vref_stands_for_the_delays(idle, busy):
    figures = {}
    for state, values in (("idle", idle), ("busy", busy)):
        for name, value in values.items():
            figures.setdefault(name, {})[state] = value
    rows = {figure: value for _, _, figure, value in benches._report(LOWSWING, "tt", figures)}
    ended = "busy" if "tpd_x_pct" in busy else "idle"
    other = "idle" if ended == "busy" else "busy"
    assert rows["tpd_x_pct"] == 40.0 and rows[f"tpd_x_{ended}_pct"] == 40.0
    assert rows[f"tpd_{other}_ps"] == 160.0
    assert "tpd_ps" not in rows and "tpd_first_ps" not in rows


@pytest.mark.parametrize("idle, busy", [(12.0, 30.0), (30.0, 12.0)])
def test_lower_x_level_of_two_vrefs(idle, busy):
    rows = benches._report(LOWSWING, "tt", {"tpd_x_pct": {"idle": idle, "busy": busy}})
    assert ("ardom_or16_lowswing_1", "tt", "tpd_x_pct", 12.0) in rows


@pytest.mark.parametrize("measured, bound", [("idle", "busy"), ("busy", "idle")])
def test_una_bound_at_one_vref_leaves_the_other_as_the_worse(measured, bound):
    rows = benches._report(LOWSWING, "ss", {"una_mV": {measured: 602.0}, "una_above_mV": {bound: 1080.0}})
    found = {figure: value for _, _, figure, value in rows}
    assert found["una_mV"] == 602.0 and found[f"una_{measured}_mV"] == 602.0
    assert found[f"una_above_{bound}_mV"] == 1080.0 and "una_above_mV" not in found


def test_una_bound_at_both_vrefs_is_the_lower_bound():
    rows = benches._report(LOWSWING, "ss", {"una_above_mV": {"idle": 1080.0, "busy": 1079.0}})
    found = {figure: value for _, _, figure, value in rows}
    assert found["una_above_mV"] == 1079.0 and "una_mV" not in found


def test_una_at_one_vref_with_no_bound_at_the_other_is_an_error():
    with pytest.raises(MeasureError, match="una_mV was measured at the idle VREF only"):
        benches._report(LOWSWING, "ss", {"una_mV": {"idle": 602.0}})


def test_delay_at_one_vref_only_is_an_error():
    with pytest.raises(MeasureError, match="tpd_settled_ps was measured at the idle VREF only"):
        benches._report(LOWSWING, "tt", {"tpd_settled_ps": {"idle": 150.0}})


# the train record

def test_missing_train_record_names_the_deck(tmp_path):
    with pytest.raises(MeasureError, match=r"delay\.sp: the train record .*train\.txt is missing"):
        benches.read_record(tmp_path / "train.txt", "delay.sp", 3)


@pytest.mark.parametrize("line, problem", [
    (" 2.0e-12  0.5 ", "is not a row of 3 numbers"),
    (" 2.0e-12  0.5  x1 ", "is not a row of 3 numbers"),
    (" 2.0e-12  0.5  nan ", "is not a row of 3 numbers"),
    (" 0.5e-12  0.5  0.5 ", "time 5e-13 does not follow 1e-12"),
])
def test_garbled_train_record_names_the_deck_and_line(tmp_path, line, problem):
    path = tmp_path / "train.txt"
    path.write_text(f" time v(a) v(x_a0)\n 0 0 0\n 1.0e-12 0.1 0.1\n{line}\n")
    with pytest.raises(MeasureError, match=rf"delay\.sp: .*train\.txt:4: .*{re.escape(problem)}"):
        benches.read_record(path, "delay.sp", 3)


def test_short_train_record_is_refused(tmp_path):
    path = tmp_path / "train.txt"
    path.write_text(" time v(a)\n 0 0\n 1.0e-12 0.1\n")
    with pytest.raises(MeasureError, match=r"2 rows where ngspice wrote 3"):
        benches.read_record(path, "delay.sp", 3)
    path.write_text(" v(a) time\n 0 0\n")
    with pytest.raises(MeasureError, match=r"train\.txt:1: the header is not time"):
        benches.read_record(path, "delay.sp", 1)


# the resistive extraction

@pytest.mark.parametrize("outcome, words", [(3, "exited with status 3"), (None, "can't run")])
def test_failed_resistive_extraction_stops_the_run(tmp_path, monkeypatch, capsys, outcome, words):
    from ardom import __main__ as command

    def extract(arguments):
        assert arguments[:6] == ["signoff", "extract", "signoff/ardom.toml", "-D", "parasitics=rc", "--out"]
        if outcome is None:
            raise FileNotFoundError(2, "No such file or directory")
        return SimpleNamespace(returncode=outcome)

    monkeypatch.setattr(command.subprocess, "run", extract)
    monkeypatch.setattr(benches, "measure", lambda *arguments, **options: pytest.fail("measured"))
    assert command.main(["measure", "--parasitics", "rc", "--record", str(tmp_path / "rc.csv")]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "rc.csv").exists()


def test_integral_of_a_ramp_against_a_hand_value():
    waves = benches.Waves({"time": [0, 1e-9, 2e-9, 3e-9], "i(v)": [0.0, 2.0, 2.0, 0.0]})
    # trapezoids from 0.5 to 2.5 ns: 0.75 + 2.0 + 0.75
    assert waves.integral("i(v)", 0.5, 2.5) == pytest.approx(3.5)
    assert waves.integral("i(v)", 1.0, 2.0) == pytest.approx(2.0)


def test_integral_past_the_record_fails():
    waves = benches.Waves({"time": [0, 1e-9, 2e-9], "i(v)": [0.0, 1.0, 0.0]})
    with pytest.raises(benches.MeasureError, match="outside the train record"):
        waves.integral("i(v)", 0.5, 2.5)
