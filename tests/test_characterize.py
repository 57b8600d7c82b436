import dataclasses
import re
from pathlib import Path

import pytest

from ardom import characterize as characterizer
from ardom.characterize import PROBES, CharacterizeError, Target, characterize, nearest_full


# sharing a full pin's tables

def _probe(delay, slew):
    return {point: {"delay": delay, "slew": slew} for point in PROBES}


FULL = {"A0": _probe(0.1000, 0.0500), "A1": _probe(0.1008, 0.0504)}


@pytest.mark.parametrize("full_pins", [["A0", "A1"], ["A1", "A0"]])
@pytest.mark.parametrize("probe, nearest", [
    (_probe(0.1002, 0.0501), "A0"),
    (_probe(0.1006, 0.0503), "A1"),
])
def test_nearest_full_pin(full_pins, probe, nearest):
    assert nearest_full({**FULL, "A5": probe}, full_pins, "A5") == nearest


@pytest.mark.parametrize("probe", [_probe(0.0985, 0.0500), _probe(0.1000, 0.0500 * 1.015)])
def test_no_full_pin_near_enough(probe):
    probes = {"A0": _probe(0.1000, 0.0500), "A1": _probe(0.0970, 0.0485), "A5": probe}
    assert nearest_full(probes, ["A0", "A1"], "A5") is None


def test_probe_off_at_one_point_only():
    probe = _probe(0.1000, 0.0500)
    probe[PROBES[1]] = {"delay": 0.1000 * 1.015, "slew": 0.0500}
    assert nearest_full({"A0": _probe(0.1000, 0.0500), "A5": probe}, ["A0"], "A5") is None


# netlists refused before any run

def _target(netlist):
    return Target("ardom_or2", ("A", "B"), netlist, area=4.5, evaluate_ns=0.2, settle_ns=0.1,
                  settle_ns_per_ff=0.02, slow_factor=1.6)


def test_missing_netlist(tmp_path):
    netlist = tmp_path / "ardom_or2.spice"
    with pytest.raises(CharacterizeError, match=re.escape(f"{netlist} is missing")):
        characterize([_target(netlist)], ["tt"], tmp_path / "runs", lambda target: ["A"])


@pytest.mark.parametrize("text", [
    "",
    "* extracted\n.subckt ardom_or2_wide A B CLK X vdd vss\n.ends\n",
    "* extracted\n.subckt ardom_or2 A B CLK X vdd vss\nM1 d A vss vss sg13_lv_nmos\n",
])
def test_netlist_without_the_cell(tmp_path, text):
    netlist = tmp_path / "ardom_or2.spice"
    netlist.write_text(text)
    with pytest.raises(CharacterizeError, match=re.escape(f"{netlist} holds no subcircuit ardom_or2")):
        characterize([_target(netlist)], ["tt"], tmp_path / "runs", lambda target: ["A"])


def _falls(first, second):
    full = {point: {"delay": first, "slew": 0.1} for point in characterizer.full_grid()}
    probed = {point: {"delay": second, "slew": 0.1} for point in characterizer.PROBES}
    return {"A0": full, "A15": probed}


def test_slowest_side_keeps_the_full_table_when_it_is_slower():
    assert characterizer.slowest_side(_falls(0.200, 0.150)) == "A0"


def test_slowest_side_takes_a_probed_side_within_the_tolerance():
    assert characterizer.slowest_side(_falls(0.200, 0.2019)) == "A0"


def test_slowest_side_refuses_a_slower_probed_side():
    with pytest.raises(CharacterizeError, match="after A15 is 1.1% slower in delay than after A0"):
        characterizer.slowest_side(_falls(0.200, 0.2022))


def test_slowest_side_needs_one_full_table():
    falls = _falls(0.2, 0.2)
    falls["A15"] = falls["A0"]
    with pytest.raises(CharacterizeError, match="found 2"):
        characterizer.slowest_side(falls)


# the fixture around a gate

def test_missing_fixture_netlist(tmp_path):
    netlist = tmp_path / "ardom_or2.spice"
    netlist.write_text("* extracted\n.subckt ardom_or2 A B CLK X KBIAS vdd vss\n.ends\n")
    fixture = tmp_path / "ardom_bias.spice"
    target = dataclasses.replace(_target(netlist), bias_pins=("KBIAS",),
                                 fixture=((fixture, "Xbias kbias vdd vss ardom_bias"),))
    with pytest.raises(CharacterizeError, match=re.escape(f"fixture's netlist {fixture} is missing")):
        characterize([target], ["tt"], tmp_path / "runs", lambda target: ["A"])


def test_decks_carry_the_fixture_and_the_bias_pins(tmp_path):
    netlist = tmp_path / "ardom_or2.spice"
    fixture = tmp_path / "ardom_bias.spice"
    target = dataclasses.replace(_target(netlist), bias_pins=("KBIAS",),
                                 fixture=((fixture, "Xbias kbias vdd vss ardom_bias"),))
    deck, _ = characterizer.clock_deck(characterizer.Job(target, "tt", "clock", "CLK"))
    assert f".include \"{fixture.resolve()}\"" in deck
    assert "Xdut a b clk x kbias vdd vss ardom_or2" in deck
    assert "Xbias kbias vdd vss ardom_bias" in deck
    bias, expect = characterizer.bias_deck(characterizer.Job(target, "tt", "bias", "bias"))
    assert "Xbias" not in bias and "ardom_bias.spice" not in bias
    assert "Vkbias kbias 0 pwl(" in bias and expect == ["b_kbias"]


def test_a_gate_with_bias_pins_needs_their_run():
    target = dataclasses.replace(_target(Path("ardom_or2.spice")), bias_pins=("KBIAS",))
    with pytest.raises(CharacterizeError, match="runs missing for A, B, the bias pins"):
        characterizer.assemble(target, "tt", [(characterizer.Job(target, "tt", "clock", "CLK"), {}, 0.0)], [])


def test_long_leakage_runs_keep_their_later_events_past_the_end(tmp_path):
    target = dataclasses.replace(_target(tmp_path / "ardom_or2.spice"), leakage_us=3000)
    deck, _ = characterizer.leakage_deck(target, "tt")
    assert "tran 10p 3000u 0 3000n" in deck
    assert "alterparam tcf = 0.09" in deck
    assert "alterparam tb = 0.18" in deck and "alterparam tfb = 0.21" in deck


def test_rise_points_measure_the_second_of_two_reads(tmp_path):
    target = _target(tmp_path / "ardom_or2.spice")
    job = characterizer.Job(target, "tt", "rise", "A", ((1, 1),))
    deck, expect = characterizer.rise_deck(job)
    params = dict(re.findall(r"alterparam (\w+) = (\S+)", deck))
    times = [float(params[name]) for name in ("ta", "tfa", "tcf", "tnext", "tb")]
    assert times == sorted(times) and float(params["tfb"]) > float(params["tb"])
    # the first read has evaluated when CLK falls, and the measure starts at the second rise
    assert f"find v(x) at={float(params['tcf']) * 1e9:.6g}n" in deck
    assert f"rise=1 from={float(params['tb']) * 1e9:.6g}n" in deck
    assert "p11w_state" in expect and "p11_delay" in expect


def test_bias_cell_without_a_netlist(tmp_path):
    with pytest.raises(CharacterizeError, match="is missing"):
        characterizer.bias_cell_leakage("ardom_bias", ["KBIAS", "VDD", "VSS"], tmp_path / "none.spice", "tt",
                                        tmp_path)
