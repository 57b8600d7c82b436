"""The Liberty items that signoff's arcs check leaves out, against a second simulation at one point."""

import os
from pathlib import Path

import pytest

from ardom import liberty, spice
from ardom.verilog import _lookup

from conftest import CASES, ROOT

LIBRARY = ROOT / "lib" / "ardom_tt_1p20V_25C.lib"
NETLISTS = ROOT / "build" / "extracted"
VDD = 1.2
CELLS = [group.args[0] for group in liberty.read(LIBRARY).get_groups("cell") if group.get_groups("pin", "X")]

# the conditions of each cell's Liberty at tt, in ns, as doc/flow.rst gives them: evaluation
# time, and the settling time of X's rise with no load and per fF
CONDITIONS = {
    "ardom_or16_footed_1": (0.5, 0.5, 0.02),
    "ardom_or16_diode_1": (1.3, 1.4, 0.035),
    "ardom_or16_lowswing_1": (0.5, 0.5, 0.02),
}

# the low-swing gate runs with its bias cell on KBIAS and VREF, as in characterisation
FIXTURES = {"ardom_or16_lowswing_1": ("KBIAS VREF", "ardom_keeper_bias", "Xbias KBIAS VREF VDD 0 ardom_keeper_bias")}
CLOCK_HALF = 0.0833 / 2


def times(cell):
    evaluate, settle, per_ff = CONDITIONS[cell]
    precharge = 0.3 + evaluate + settle + per_ff * 100
    setup_edge = 0.3 + evaluate + 0.4
    # the second read: CLK rises after a precharge of 1 ns plus X's fall at 5 fF (0.5 ns and
    # 0.02 ns/fF at tt), and A0 0.3 ns after it
    second = precharge + 0.25 + 1.0 + 0.5 + 0.02 * 5 + 0.3
    return {
        "precharge": precharge,
        "second_clock": second - 0.3,
        "second": second,
        "rise_end": second + 0.1 + settle + per_ff * 5,
        "setup_edge": setup_edge,
        "setup_stop": setup_edge + 0.0833 + settle + per_ff * 5,
        "next": setup_edge + 0.0833 + 1.0,
    }


def deck(name, cell, **values):
    text = (CASES / "model" / name).read_text()
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / spice.MODELS / "cornerMOSlv.lib"
    netlist = NETLISTS / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    bias, fixture = "", "* no fixture"
    if cell in FIXTURES:
        bias, fixture_cell, instance = FIXTURES[cell]
        fixture_netlist = NETLISTS / f"{fixture_cell}.spice"
        assert fixture_netlist.is_file(), f"{fixture_netlist} is missing: run make extract first"
        fixture = f".include \"{fixture_netlist}\"\n{instance}"
    fills = {"MODELS": f"{models} mos_tt", "NETLIST": str(netlist), "CELL": cell, "VDD": f"{VDD}",
             "BIAS": bias, "FIXTURE": fixture,
             "TEMP": "25", "HALF": f"{VDD / 2}", "LOW": f"{0.2 * VDD}", "HIGH": f"{0.8 * VDD}", **values}
    for key, value in fills.items():
        text = text.replace(f"@{key}@", value)
    assert "@" not in text, f"{name} has a field the test does not fill"
    return text


def timing(cell, related, kind):
    group = liberty.read(LIBRARY).get_group("cell", cell)
    for timing_group in group.get_group("pin", "X").get_groups("timing"):
        if timing_group["related_pin"].value == related and timing_group.get_groups(kind):
            return timing_group
    raise AssertionError(f"{cell}: no {kind} from {related}")


def power(cell, related, kind):
    group = liberty.read(LIBRARY).get_group("cell", cell)
    for power_group in group.get_group("pin", "X").get_groups("internal_power"):
        if power_group["related_pin"].value == related and power_group.get_groups(kind):
            return power_group
    raise AssertionError(f"{cell}: no {kind} power from {related}")


def close(table, simulated, percent, absolute):
    return abs(table - simulated) <= max(percent / 100 * abs(simulated), absolute)


@pytest.fixture(scope="module", params=CELLS)
def arcs(request, tmp_path_factory):
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    when = times(cell)
    edge = when["precharge"]
    text = deck("arcs.sp", cell, EDGE=f"{edge:.4f}n", STOP=f"{edge + 1.05:.4f}n", QUIET=f"{edge - 0.1:.4f}n",
                NEXT=f"{when['second_clock']:.4f}n", SECOND=f"{when['second']:.4f}n",
                BEFORE=f"{when['second'] - 0.1:.4f}n", RISEEND=f"{when['rise_end']:.4f}n")
    figures = spice.run(text, folder, "arcs",
                        ["clock_fall_s", "clock_fall_slew_s", "clock_fall_j", "data_rise_s", "data_rise_j"])
    return cell, figures


def test_clock_fall_delay_and_slew(arcs):
    cell, figures = arcs
    fall = timing(cell, "CLK", "cell_fall")
    delay = _lookup(fall, "cell_fall", 0.15, 0.015) * 1e3
    slew = _lookup(fall, "fall_transition", 0.15, 0.015) * 1e3
    assert close(delay, figures["clock_fall_s"] * 1e12, 5, 2), (delay, figures["clock_fall_s"])
    assert close(slew, figures["clock_fall_slew_s"] * 1e12, 5, 2), (slew, figures["clock_fall_slew_s"])


def test_energies(arcs):
    cell, figures = arcs
    fall = _lookup(power(cell, "CLK", "fall_power"), "fall_power", 0.15, 0.015) * 1e3
    rise = _lookup(power(cell, "A0", "rise_power"), "rise_power", 0.06, 0.005) * 1e3
    assert close(fall, figures["clock_fall_j"] * 1e15, 10, 0.2), (fall, figures["clock_fall_j"])
    assert close(rise, figures["data_rise_j"] * 1e15, 10, 0.2), (rise, figures["data_rise_j"])


def setups(cell):
    group = liberty.read(LIBRARY).get_group("cell", cell)
    for timing_group in group.get_group("pin", "A0").get_groups("timing"):
        if timing_group["timing_type"] == "setup_falling":
            rise = float(timing_group.get_group("rise_constraint")["values"][0].value)
            fall = float(timing_group.get_group("fall_constraint")["values"][0].value)
            return rise, fall
    raise AssertionError(f"{cell}: A0 has no setup against CLK's fall")


def run_setup(cell, folder, rise_ns, fall_ns, figure):
    name = "setup_rise" if figure == "xmax" else "setup_fall"
    when = times(cell)
    stop = when["setup_stop"] if figure == "xmax" else when["next"] + 0.0833 + 1.0
    text = deck(f"{name}.sp", cell, RISE=f"{rise_ns:.4f}n", FALL=f"{fall_ns:.4f}n",
                CLKFALL=f"{when['setup_edge']:.4f}n", NEXT=f"{when['next']:.4f}n",
                CHECK=f"{when['next'] + 0.0833:.4f}n", STOP=f"{stop:.4f}n")
    figures = spice.run(text, folder, name, ["xmax"] if figure == "xmax" else ["xfall_s", "dmin"])
    return figures[figure] if figure == "xmax" else figures


@pytest.mark.parametrize("cell", CELLS)
def test_rise_setup_holds_and_breaks_30_percent_short(cell, tmp_path):
    rise, _ = setups(cell)
    edge = times(cell)["setup_edge"] + CLOCK_HALF
    late = times(cell)["setup_stop"] + 1
    at = run_setup(cell, tmp_path / "at", edge - rise, late, "xmax")
    short = run_setup(cell, tmp_path / "short", edge - 0.7 * rise, late, "xmax")
    assert at >= 0.9 * VDD
    assert short < 0.9 * VDD


def disturbed(figures, reference):
    return figures["xfall_s"] > 1.1 * reference or figures["dmin"] < 0.9 * VDD


@pytest.mark.parametrize("cell", CELLS)
def test_fall_setup_bounds_the_precharge(cell, tmp_path):
    _, fall = setups(cell)
    edge = times(cell)["setup_edge"] + CLOCK_HALF
    reference = run_setup(cell, tmp_path / "reference", 0.35, edge - 0.3, "xfall_s")["xfall_s"]
    at = run_setup(cell, tmp_path / "at", 0.35, edge - fall, "xfall_s")
    assert at["xfall_s"] <= 1.1 * reference * 1.01
    assert at["dmin"] >= 0.9 * VDD * 0.99

    # a setup at the end of the characteriser's search (0.5 ns after CLK) found no disturbance
    if fall > -0.5:
        late = run_setup(cell, tmp_path / "late", 0.35, edge - fall + 0.03, "xfall_s")
        assert disturbed(late, reference)


def pin_capacitance(cell, pin):
    return float(liberty.read(LIBRARY).get_group("cell", cell).get_group("pin", pin)["capacitance"])


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell in FIXTURES])
def test_bias_pins_and_the_bias_cell_standby(cell, tmp_path):
    # each bias pin ramped alone here, both at once in the characteriser; 25% catches a factor of 2
    _, bias_cell, _ = FIXTURES[cell]
    bias_netlist = NETLISTS / f"{bias_cell}.spice"
    assert bias_netlist.is_file(), f"{bias_netlist} is missing: run make extract first"
    text = deck("bias_pins.sp", cell, BIASNETLIST=str(bias_netlist))
    figures = spice.run(text, tmp_path, "bias_pins", ["kbias_ff", "vref_ff", "bias_pw"])
    for pin in ("KBIAS", "VREF"):
        table = pin_capacitance(cell, pin) * 1e3
        assert close(table, figures[f"{pin.lower()}_ff"], 25, 0.1), (pin, table, figures)
    standby = float(liberty.read(LIBRARY).get_group("cell", bias_cell)["cell_leakage_power"])
    assert close(standby, figures["bias_pw"], 10, 1), (standby, figures["bias_pw"])
