import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

MODELS = sorted((ROOT / "verilog").glob("ardom_or*.v"))


def simulate(model, tmp_path):
    cell = model.stem
    bench = tmp_path / "bench.v"
    bench.write_text((CASES / "model" / "hold_bench.v").read_text().replace("CELL dut", f"{cell} dut"))
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(bench), str(model)], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    found = re.search(r"^errors = (\d+)$", result.stdout, re.MULTILINE)
    assert found, f"the bench printed no error count:\n{result.stdout}"
    return int(found.group(1)), result.stdout


def test_every_cell_has_a_model():
    assert [model.stem for model in MODELS] == sorted(p.stem for p in (ROOT / "cells").glob("ardom_or*.spice"))
    assert (ROOT / "verilog" / "ardom_keeper_bias.v").is_file()


def test_the_bias_model_drives_both_levels_high():
    text = (ROOT / "verilog" / "ardom_keeper_bias.v").read_text()
    assert re.search(r"^module ardom_keeper_bias \(KBIAS, VREF\);$", text, re.MULTILINE)
    for name in ("KBIAS", "VREF"):
        assert f"\tassign {name} = 1'b1;" in text


@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_x_is_held_until_the_clock_falls(model, tmp_path):
    errors, output = simulate(model, tmp_path)
    assert errors == 0, output


def test_a_model_that_drops_x_is_caught(tmp_path):
    model = MODELS[0]
    text = model.read_text().replace("\t\telse if (", "\t\telse held = (").replace(")\n\t\t\theld = 1'b1;", ");")
    assert text != model.read_text()
    broken = tmp_path / model.name
    broken.write_text(text)
    errors, _ = simulate(broken, tmp_path)
    assert errors > 0


def test_a_model_that_ignores_inputs_in_precharge_is_caught(tmp_path):
    model = MODELS[0]
    text = re.sub(r"held = \(.*\) \? 1'bx : 1'b0;", "held = 1'b0;", model.read_text())
    assert text != model.read_text()
    broken = tmp_path / model.name
    broken.write_text(text)
    errors, output = simulate(broken, tmp_path)
    assert errors == 2, output
