import re

import pytest

from ardom import sizing, spice

from conftest import ROOT

BENCH = ROOT / "benches" / "bias.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("ardom_or16_lowswing_1", "ardom_keeper_bias")


def bench_params():
    text = BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param replica_width"))
    return dict(re.findall(r"(\w+)=(\S+)", line))


def to_nm(value):
    return round(float(value.rstrip("u")) * 1000)


def test_alone_devices_follow_the_sizing_table():
    sized = sizing.bias(ROOT / "sizing" / "or16.toml")
    params = bench_params()
    assert to_nm(params["replica_width"]) == sized.replica_width
    assert to_nm(params["replica_length"]) == sized.replica_length
    assert int(params["replica_fingers"]) == sized.replica_fingers
    assert to_nm(params["mirror_width"]) == sized.mirror_width
    assert to_nm(params["mirror_length"]) == sized.mirror_length


def wrapped(vdd=1.2, temp=25):
    """The bench as signoff runs it at tt, on the netlists of signoff extract."""
    missing = [cell for cell in CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"extracted netlists missing for {', '.join(missing)}; run signoff extract first")
    lines = ["ardom bias bench at tt"] + spice.model_lines("tt")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include \"{EXTRACTED / f'{cell}.spice'}\"" for cell in CELLS]
    lines += BENCH.read_text().splitlines()[1:]
    return "\n".join(lines)


def off_current_per_um(tmp_path, width_nm, length_nm, drain=1.2):
    deck = "\n".join(["ardom off current of one lv n-device finger"] + spice.model_lines("tt") + [
        ".temp 25",
        f"Vd d 0 {drain}",
        f"Xn d 0 0 0 sg13_lv_nmos w={width_nm}n l={length_nm}n ng=1",
        ".control", "set num_threads=1", "op",
        f"let off_pA = -1e12 * i(vd) / {width_nm / 1000}",
        "echo \"off_pA = $&off_pA\"",
        ".endc", ".end", ""])
    return spice.run(deck, tmp_path / "off", "off", ["off_pA"])["off_pA"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return spice.run(wrapped(), tmp_path_factory.mktemp("bias") / "bench", "bias",
                     ["mnr_pA", "mpr_pA", "keeper_ratio", "kbias_mV"])


def test_replica_current_against_the_off_current_at_vdd(tmp_path, bench):
    sized = sizing.bias(ROOT / "sizing" / "or16.toml")
    per_um = off_current_per_um(tmp_path, sized.replica_width, sized.replica_length)
    hand = per_um * sized.replica_fingers * sized.replica_width / 1000
    assert bench["mnr_pA"] == pytest.approx(hand, rel=0.2)


def test_replica_current_against_the_off_current_at_kbias(tmp_path, bench):
    # one network finger's off current per um with its drain at the bias cell's KBIAS, times
    # the replica's 16 fingers
    sized = sizing.bias(ROOT / "sizing" / "or16.toml")
    per_um = off_current_per_um(tmp_path, sized.replica_width, sized.replica_length,
                                drain=bench["kbias_mV"] / 1000)
    hand = per_um * sized.replica_fingers * sized.replica_width / 1000
    assert bench["mnr_pA"] == pytest.approx(hand, rel=0.2)
