import pytest

from ardom import schematic, sizing
from ardom.sizing import SizingError

from conftest import CASES, ROOT

TABLE = ROOT / "sizing" / "or16.toml"


@pytest.fixture(scope="module")
def sized():
    return sizing.diode(TABLE)


def test_starting_sizing_reads(sized):
    assert sized.fan_in == 16
    assert (sized.mirror_fingers, sized.diode_fingers, sized.footer_fingers) == (2, 1, 3)
    assert sized.mirror_width == 740
    assert sized.discharge_width == 300


def test_missing_key():
    with pytest.raises(SizingError, match="lacks mirror_width"):
        sizing.diode(CASES / "sizing" / "diode_no_mirror_width.toml")


def test_garbled_table():
    with pytest.raises(SizingError, match="is not TOML"):
        sizing.diode(CASES / "sizing" / "diode_garbled.toml")


def test_footed_table_alone_has_no_diode():
    with pytest.raises(SizingError, match=r"has no \[diode\] table"):
        sizing.diode(CASES / "sizing" / "footed_no_keeper.toml")


def _with(tmp_path, key, value):
    """The committed table with KEY of [diode] set to VALUE; the tables after it are kept."""
    head, rest = TABLE.read_text().split("\n[diode]\n")
    table, _, after = rest.partition("\n[")
    lines = [line for line in table.splitlines() if not line.startswith(key + " ")]
    path = tmp_path / "or16.toml"
    text = head + "\n[diode]\n" + "\n".join(lines + [f"{key} = {str(value).lower()}"]) + "\n"
    path.write_text(text + ("\n[" + after if after else ""))
    return path


@pytest.mark.parametrize("key, value", [("mirror_fingers", 0), ("diode_width", -0.3),
                                        ("footer_fingers", 2.5), ("discharge_width", True),
                                        ("clock_p_width", '"wide"')])
def test_bad_values(tmp_path, key, value):
    with pytest.raises(SizingError, match=key):
        sizing.diode(_with(tmp_path, key, value))


def test_unknown_key(tmp_path):
    with pytest.raises(SizingError, match="unknown keys: mirror_length"):
        sizing.diode(_with(tmp_path, "mirror_length", 0.13))


def test_footed_table_is_untouched_by_the_diode_table():
    footed = sizing.footed(TABLE)
    assert footed.footer_fingers == 4
    assert not hasattr(footed, "mirror_fingers")


def _deck(sized, tmp_path):
    path = tmp_path / "cell.spice"
    schematic.write(path, "probe", schematic.diode_ports(sized), schematic.diode_devices(sized), "test")
    lines = path.read_text().splitlines()
    devices = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            devices[fields[0][1:]] = fields
    return lines, devices


def test_device_names_and_ports(sized, tmp_path):
    lines, devices = _deck(sized, tmp_path)
    assert lines[1].split()[2:] == [f"A{i}" for i in range(16)] + ["CLK", "X", "VDD", "VSS"]
    expected = (["MPRE"] + [f"MN{i}" for i in range(16)]
                + ["MDIODE", "MMIR", "MFOOT", "MSD", "MCP", "MCN", "MKEEP", "MOP", "MON"])
    assert list(devices) == expected


def _terminals(fields):
    return fields[1:4]


def test_connections(sized, tmp_path):
    _, devices = _deck(sized, tmp_path)
    assert _terminals(devices["MDIODE"]) == ["S", "S", "F"]
    assert _terminals(devices["MMIR"]) == ["D", "S", "F"]
    assert _terminals(devices["MSD"]) == ["S", "CLKB", "F"]
    assert _terminals(devices["MFOOT"]) == ["F", "CLK", "VSS"]
    assert _terminals(devices["MCP"]) == ["CLKB", "CLK", "VDD"]
    assert _terminals(devices["MCN"]) == ["CLKB", "CLK", "VSS"]
    assert _terminals(devices["MKEEP"]) == ["D", "X", "VDD"]
    assert _terminals(devices["MPRE"]) == ["D", "CLK", "VDD"]
    for index in range(16):
        assert _terminals(devices[f"MN{index}"]) == ["D", f"A{index}", "S"]
    assert [f for f in devices["MCP"] if f.startswith("sg13")] == ["sg13_lv_pmos"]
    assert [f for f in devices["MSD"] if f.startswith("sg13")] == ["sg13_lv_nmos"]


def test_fingers_and_widths(sized, tmp_path):
    _, devices = _deck(sized, tmp_path)
    assert devices["MMIR"][6:9] == ["w=1.48u", "l=0.13u", "ng=2"]
    assert devices["MDIODE"][6:9] == ["w=0.74u", "l=0.13u", "ng=1"]
    assert devices["MFOOT"][6:9] == ["w=2.22u", "l=0.13u", "ng=3"]
    assert devices["MSD"][6:8] == ["w=0.3u", "l=0.13u"]
    assert devices["MKEEP"][6:8] == ["w=0.15u", "l=1.4u"]
