from pathlib import Path

import pytest

from ardom import spef

CASE = (Path(__file__).parent / "cases" / "block" / "coupling.spef").read_text()


def test_coupling_of_kbias():
    couplings, total = spef.coupling(CASE, "kbias")
    assert total == pytest.approx(50.0)
    assert couplings == pytest.approx({"clkg": 3.0, "wordline[5]": 0.5, "vref": 1.5, "in2[3]": 0.7})


def test_coupling_seen_from_the_other_net():
    couplings, total = spef.coupling(CASE, "clkg")
    assert couplings == pytest.approx({"kbias": 2.0}) and total == pytest.approx(30.0)


def test_instance_pin_belongs_to_its_net():
    couplings, _ = spef.coupling(CASE, "in2[3]")
    assert couplings == pytest.approx({"kbias": 0.7})


def test_missing_net_fails():
    with pytest.raises(spef.SpefError, match="no net x"):
        spef.coupling(CASE, "x")


def test_garbled_capacitor_fails():
    with pytest.raises(spef.SpefError, match="unread capacitor"):
        spef.coupling(CASE.replace("3 *1:2 *2:4 0.0010", "3 *1:2 *2:4 0.001O"), "kbias")


def test_unknown_node_fails():
    with pytest.raises(spef.SpefError, match="not in the name map"):
        spef.coupling(CASE.replace("*1:2 *3:1", "*1:2 *9:1"), "kbias")


def test_missing_unit_fails():
    with pytest.raises(spef.SpefError, match="no capacitance unit"):
        spef.coupling(CASE.replace("*C_UNIT 1 PF\n", ""), "kbias")


def test_cut_section_fails():
    with pytest.raises(spef.SpefError, match="no \\*END"):
        spef.coupling(CASE[:CASE.index("*RES")], "kbias")
