import pytest

from ardom import liberty, verilog
from ardom.liberty import Arc, CellModel, Corner, LibertyError, Table

from conftest import CASES

SLEWS = [0.02, 0.06, 0.15, 0.4, 1.0]
LOADS = [0.001, 0.005, 0.015, 0.04, 0.1]
CORNER = Corner("tt", "tt", 1.20, 25)
LEAKAGE = [("!CLK&!A&!B", 10.0), ("CLK&!A&!B", 12.5), ("CLK&A", 31.0)]


def delay(slew, load):
    return 0.05 + 0.3 * slew + 4 * load + 10 * slew * load


def _table(formula, scale=1.0):
    return Table(list(SLEWS), list(LOADS), [[scale * formula(s, c) for c in LOADS] for s in SLEWS])


def _arc(scale):
    return Arc(_table(delay, scale), _table(lambda s, c: 0.02 + s / 3 + 6 * c),
               _table(lambda s, c: 0.001 + 0.01 * s + 0.2 * c))


def model():
    return CellModel(
        name="ardom_or2", area=4.5, inputs=["A", "B"], clock="CLK", output="X",
        capacitance={"A": (0.0020, 0.0021), "B": (0.0022, 0.0023), "CLK": (0.0040, 0.0041)},
        rise={"A": _arc(1.0), "B": _arc(1.1)}, clock_fall=_arc(0.9),
        setup={"A": (0.03, -0.02), "B": (0.035, -0.025)},
        pin_energy={"CLK": (0.010, 0.012)}, leakage=list(LEAKAGE))


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "ardom_tt.lib"
    liberty.write(path, CORNER, [model()], "pytest")
    return path


def _cell(path):
    return liberty.read(path).get_groups("cell", "ardom_or2")[0]


def _pin(cell, name):
    return cell.get_groups("pin", name)[0]


def _values(group):
    return [float(v) for row in group["values"] for v in row.value.split(",")]


# writing and reading back

def test_function_and_clock(written):
    cell = _cell(written)
    assert _pin(cell, "X")["function"].value == "CLK&(A|B)"
    assert _pin(cell, "CLK")["clock"] == "true"
    assert _pin(cell, "A")["clock"] is None
    assert float(_pin(cell, "B")["rise_capacitance"]) == pytest.approx(0.0022)


def test_arcs(written):
    cell = _cell(written)
    arcs = {(t["related_pin"].value, t["timing_type"]) for t in _pin(cell, "X").get_groups("timing")}
    assert arcs == {("A", "combinational_rise"), ("B", "combinational_rise"), ("CLK", "combinational_fall")}
    for name in ("A", "B"):
        timings = _pin(cell, name).get_groups("timing")
        assert [(t["related_pin"].value, t["timing_type"]) for t in timings] == [("CLK", "setup_falling")]
    assert _pin(cell, "CLK").get_groups("timing") == []


def test_tables_round_trip(written):
    timings = {t["related_pin"].value: t for t in _pin(_cell(written), "X").get_groups("timing")}
    for name, scale, kind in (("A", 1.0, "cell_rise"), ("B", 1.1, "cell_rise"), ("CLK", 0.9, "cell_fall")):
        table = timings[name].get_groups(kind)[0]
        assert [float(v) for v in table["index_1"][0].value.split(",")] == SLEWS
        assert [float(v) for v in table["index_2"][0].value.split(",")] == LOADS
        expected = [value for row in _table(delay, scale).values for value in row]
        assert _values(table) == pytest.approx(expected, rel=1e-5)


def test_leakage_states(written):
    cell = _cell(written)
    states = [(group["when"].value, float(group["value"])) for group in cell.get_groups("leakage_power")]
    assert states == LEAKAGE
    assert float(cell["cell_leakage_power"]) == pytest.approx(sum(v for _, v in LEAKAGE) / 3, rel=1e-5)


# models the writer refuses

def _no_capacitance(cell):
    del cell.capacitance["B"]


def _no_arc(cell):
    del cell.rise["B"]


def _no_arcs(cell):
    cell.rise = {}


def _short_table(cell):
    cell.rise["A"].slew.values.pop()


def _ragged_table(cell):
    cell.clock_fall.delay.values[2].append(0.5)


def _nan_in_table(cell):
    cell.rise["B"].delay.values[3][1] = float("nan")


def _nan_capacitance(cell):
    cell.capacitance["A"] = (float("nan"), 0.0021)


def _nan_setup(cell):
    cell.setup["A"] = (0.03, float("nan"))


def _nan_leakage(cell):
    cell.leakage[1] = ("CLK&!A&!B", float("nan"))


@pytest.mark.parametrize("damage, message", [
    (_no_capacitance, "pin B has no capacitance"),
    (_no_arc, "pin B has no arc to X"),
    (_no_arcs, "no arcs to X"),
    (_short_table, "A slew: table is not 5 by 5"),
    (_ragged_table, "clock delay: table is not 5 by 5"),
    (_nan_in_table, "B delay: table holds nan"),
    (_nan_capacitance, "nan is not a finite number"),
    (_nan_setup, "nan is not a finite number"),
    (_nan_leakage, "nan is not a finite number"),
])
def test_bad_model(tmp_path, damage, message):
    cell = model()
    damage(cell)
    with pytest.raises(LibertyError, match=message):
        liberty.write(tmp_path / "bad.lib", CORNER, [cell], "pytest")


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="none.lib can't be read"):
        liberty.read(tmp_path / "none.lib")


@pytest.mark.parametrize("name", ["truncated.lib", "garbled.lib"])
def test_garbled_file(name):
    with pytest.raises(LibertyError, match=f"{name} can't be parsed"):
        liberty.read(CASES / "liberty" / name)


# delays read back for the Verilog model

def test_delays_at_a_grid_point(written):
    rise, fall, setup = verilog.delays(liberty.read(written), "ardom_or2", 0.06, 0.005)
    assert rise["A"] == pytest.approx(0.091, rel=1e-6)
    assert rise["B"] == pytest.approx(0.1001, rel=1e-6)
    assert fall["CLK"] == pytest.approx(0.0819, rel=1e-6)
    assert setup == {"A": (0.03, -0.02), "B": (0.035, -0.025)}


def test_delays_between_points(written):
    library = liberty.read(written)

    # 0.1 ns lies 4/9 of the way from 0.06 to 0.15, 0.01 pF half way from 0.005 to 0.015:
    # 0.5 * (5/9 * (0.091 + 0.137) + 4/9 * (0.1225 + 0.1775)) = 0.13
    rise, fall, _ = verilog.delays(library, "ardom_or2", 0.1, 0.01)
    assert rise["A"] == pytest.approx(0.13, rel=1e-5)
    assert fall["CLK"] == pytest.approx(0.9 * 0.13, rel=1e-5)

    rise, _, _ = verilog.delays(library, "ardom_or2", 1.0, 0.1)
    assert rise["A"] == pytest.approx(1.75, rel=1e-5)


@pytest.mark.parametrize("slew, load", [(1.2, 0.005), (0.01, 0.005), (0.06, 0.0005), (0.06, 0.2)])
def test_delays_outside_the_table(written, slew, load):
    with pytest.raises(LibertyError, match="lies outside the table"):
        verilog.delays(liberty.read(written), "ardom_or2", slew, load)


def test_verilog_specify_lines(written, tmp_path):
    path = tmp_path / "ardom_or2.v"
    verilog.write(path, "ardom_or2", ["A", "B"], "CLK", "X", liberty.read(written), "pytest")
    lines = [line.strip() for line in path.read_text().splitlines()]
    assert "module ardom_or2 (A, B, CLK, X);" in lines
    specify = lines[lines.index("specify") + 1:lines.index("endspecify")]
    assert specify == [
        "(posedge A => (X +: A)) = (0.0910, 0.0910);",
        "(posedge B => (X +: B)) = (0.1001, 0.1001);",
        "(negedge CLK => (X +: CLK)) = (0.0819, 0.0819);",
        "$setup(posedge A, negedge CLK, 0.0300);",
        "$setup(posedge B, negedge CLK, 0.0350);",
        "// A, B may fall after CLK falls, as the Liberty's setup says",
    ]


# bias pins and the bias cell

def test_bias_pins_are_inputs_with_a_capacitance_and_no_arc(tmp_path):
    cell = model()
    cell.bias_pins = ["KBIAS"]
    cell.capacitance["KBIAS"] = (0.0027, 0.0027)
    path = tmp_path / "bias.lib"
    liberty.write(path, CORNER, [cell], "pytest")
    pin = _pin(_cell(path), "KBIAS")
    assert pin["direction"] == "input"
    assert float(pin["capacitance"]) == pytest.approx(0.0027)
    assert not pin.get_groups("timing")
    related = [t["related_pin"].value for t in _pin(_cell(path), "X").get_groups("timing")]
    assert "KBIAS" not in related


def test_a_bias_pin_without_a_capacitance_is_refused(tmp_path):
    cell = model()
    cell.bias_pins = ["VREF"]
    with pytest.raises(LibertyError, match="bias pin VREF has no capacitance"):
        liberty.write(tmp_path / "bad.lib", CORNER, [cell], "pytest")


def test_bias_cell_outputs_and_standby(tmp_path):
    path = tmp_path / "bias.lib"
    liberty.write(path, CORNER, [model(), liberty.BiasModel("ardom_bias", 43.5, ["KBIAS", "VREF"], 830.0)],
                  "pytest")
    cell = liberty.read(path).get_groups("cell", "ardom_bias")[0]
    assert float(cell["cell_leakage_power"]) == pytest.approx(830.0)
    assert [pin["direction"] for pin in cell.get_groups("pin")] == ["output", "output"]
    assert not any(pin.get_groups("timing") for pin in cell.get_groups("pin"))


@pytest.mark.parametrize("standby", [0.0, -5.0, float("nan")])
def test_bias_cell_without_a_standby_power_is_refused(tmp_path, standby):
    with pytest.raises(LibertyError, match="standby power"):
        liberty.write(tmp_path / "bad.lib", CORNER, [model(), liberty.BiasModel("ardom_bias", 43.5, ["KBIAS"], standby)],
                      "pytest")


def test_a_library_of_bias_cells_alone_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="no gate"):
        liberty.write(tmp_path / "bad.lib", CORNER, [liberty.BiasModel("ardom_bias", 43.5, ["KBIAS"], 1.0)],
                      "pytest")
