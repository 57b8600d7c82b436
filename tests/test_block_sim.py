import importlib.util

import pytest

from conftest import CASES, ROOT


def load_sim():
    spec = importlib.util.spec_from_file_location("block_sim", ROOT / "block" / "sim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sim = load_sim()


def verdict(name):
    return sim.verdict((CASES / "block" / name).read_text())


def test_a_pass_line_passes():
    assert verdict("pass.log") == (True, "16 words read back")


def test_a_fail_line_fails():
    passed, summary = verdict("fail.log")
    assert not passed and "2 errors" in summary


@pytest.mark.parametrize("name", ["no_pass.log", "garbled.log", "sdf_error.log"])
def test_output_without_a_clean_pass_line_fails(name):
    passed, _ = verdict(name)
    assert not passed


def test_a_pass_line_short_of_the_words_fails():
    passed, summary = sim.verdict("read-back: PASS, 15 words\n")
    assert not passed and "15 words" in summary


@pytest.mark.parametrize("name, timing", [("variable.sdc", (7.0, 1.0, 0.5)), ("written.sdc", (9.0, 1.0, 1.2))])
def test_the_clock_and_port_delays_are_read_from_the_sdc(name, timing):
    assert sim.sdc_timing(CASES / "block" / name) == timing


def test_ports_with_different_delays_are_refused():
    with pytest.raises(sim.SimError, match="set_input_delay"):
        sim.sdc_timing(CASES / "block" / "uneven.sdc")


def test_the_icarus_copy_of_the_sdf(tmp_path):
    text = sim.icarus_sdf(CASES / "block" / "opensta.sdf", tmp_path).read_text()
    assert "(VOLTAGE 1.200:1.200:1.200)" in text
    assert "(COND A0 == 1'b1 && A1 == 1'b0" in text
    assert "waddr[3]" not in text
    assert "(INTERCONNECT clk u_wck/A" in text and "(INTERCONNECT u_nand3/Y" in text
    assert text.count("(IOPATH S X") == 2
