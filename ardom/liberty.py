"""Liberty models of the domino OR gates, written and read with the liberty-parser package."""

from dataclasses import dataclass, field

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"ardom_{self.name}_{volts}V_{self.temp:g}C"


@dataclass
class Table:
    """Rows follow index_1 (input slew, ns), columns index_2 (load, pF)."""
    slews: list
    loads: list
    values: list

    def check(self, what):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise LibertyError(f"{what}: table is not {len(self.slews)} by {len(self.loads)}")
        for row in self.values:
            for value in row:
                if not isinstance(value, (int, float)) or value != value:
                    raise LibertyError(f"{what}: table holds {value!r}")


@dataclass
class Arc:
    delay: Table
    slew: Table
    energy: Table


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list
    clock: str
    output: str
    capacitance: dict                 # pin: (rise, fall) in pF
    rise: dict                        # data pin: Arc of the output's rise
    clock_fall: Arc                   # the output's fall at precharge
    setup: dict                       # data pin: (rise, fall) against the clock's fall, ns
    pin_energy: dict                  # pin: (rise, fall) in pJ with the output still
    leakage: list                     # (when, pW)
    max_capacitance: float = 0.1
    notes: list = field(default_factory=list)
    bias_pins: list = field(default_factory=list)     # inputs with no logic, fed by a bias cell

    @property
    def function(self):
        return f"{self.clock}&({'|'.join(self.inputs)})"


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
            or value in (float("inf"), float("-inf")):
        raise LibertyError(f"{value!r} is not a finite number")
    return f"{value:.6g}"


def _row(values):
    return EscapedString(", ".join(_number(v) for v in values))


def _table(kind, template, table, what):
    table.check(what)
    group = Group(kind, args=[template])
    group.attributes += [
        Attribute("index_1", [_row(table.slews)]),
        Attribute("index_2", [_row(table.loads)]),
        Attribute("values", [_row(row) for row in table.values]),
    ]
    return group


def _scalar(kind, value):
    group = Group(kind, args=["scalar"])
    group.attributes.append(Attribute("values", [EscapedString(_number(value))]))
    return group


def _quoted(text):
    return EscapedString(text)


@dataclass
class BiasModel:
    """A cell with no logic: outputs that carry bias levels, and its standby power."""
    name: str
    area: float
    outputs: list
    leakage: float                    # pW


def _bias_cell(model):
    if not model.leakage > 0:
        raise LibertyError(f"{model.name}: standby power of {model.leakage} pW")
    cell = Group("cell", args=[model.name])
    cell.attributes += [Attribute("area", _number(model.area)),
                        Attribute("dont_touch", "true"), Attribute("dont_use", "true"),
                        Attribute("cell_leakage_power", _number(model.leakage))]
    for name in model.outputs:
        pin = Group("pin", args=[name])
        pin.attributes.append(Attribute("direction", "output"))
        cell.groups.append(pin)
    return cell


def _library_header(corner, slews, loads):
    library = Group("library", args=[corner.library])
    attributes = [
        ("comment", _quoted("ARDOM dynamic OR gates, characterised on extracted netlists")),
        ("delay_model", "table_lookup"),
        ("time_unit", _quoted("1ns")),
        ("voltage_unit", _quoted("1V")),
        ("current_unit", _quoted("1uA")),
        ("leakage_power_unit", _quoted("1pW")),
        ("pulling_resistance_unit", _quoted("1kohm")),
        ("capacitive_load_unit", ["1", "pf"]),
        ("nom_process", 1),
        ("nom_temperature", _number(corner.temp)),
        ("nom_voltage", _number(corner.vdd)),
        ("default_cell_leakage_power", 0),
        ("default_fanout_load", 1),
        ("default_inout_pin_cap", 0),
        ("default_input_pin_cap", 0),
        ("default_output_pin_cap", 0),
        ("default_leakage_power_density", 0),
        ("default_max_transition", _number(max(slews))),
        ("input_threshold_pct_rise", 50),
        ("input_threshold_pct_fall", 50),
        ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50),
        ("slew_lower_threshold_pct_rise", 20),
        ("slew_lower_threshold_pct_fall", 20),
        ("slew_upper_threshold_pct_rise", 80),
        ("slew_upper_threshold_pct_fall", 80),
        ("slew_derate_from_library", 1),
        ("in_place_swap_mode", "match_footprint"),
        ("default_operating_conditions", corner.library),
    ]
    library.attributes += [Attribute(name, value) for name, value in attributes]
    conditions = Group("operating_conditions", args=[corner.library])
    conditions.attributes += [Attribute("process", 1), Attribute("temperature", _number(corner.temp)),
                              Attribute("voltage", _number(corner.vdd))]
    delay = Group("lu_table_template", args=[DELAY_TEMPLATE])
    delay.attributes += [Attribute("variable_1", "input_net_transition"),
                         Attribute("variable_2", "total_output_net_capacitance"),
                         Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(loads)])]
    energy = Group("power_lut_template", args=[ENERGY_TEMPLATE])
    energy.attributes += [Attribute("variable_1", "input_transition_time"),
                          Attribute("variable_2", "total_output_net_capacitance"),
                          Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(loads)])]
    library.groups += [conditions, delay, energy]
    return library


def _cell(model):
    cell = Group("cell", args=[model.name])
    cell.attributes.append(Attribute("area", _number(model.area)))
    if not model.leakage:
        raise LibertyError(f"{model.name}: no leakage states")
    average = sum(value for _, value in model.leakage) / len(model.leakage)
    cell.attributes.append(Attribute("cell_leakage_power", _number(average)))
    for when, value in model.leakage:
        state = Group("leakage_power")
        state.attributes += [Attribute("value", _number(value)), Attribute("when", _quoted(when))]
        cell.groups.append(state)

    for name in model.inputs + [model.clock]:
        if name not in model.capacitance:
            raise LibertyError(f"{model.name}: pin {name} has no capacitance")
        rise, fall = model.capacitance[name]
        pin = Group("pin", args=[name])
        pin.attributes += [Attribute("direction", "input")]
        if name == model.clock:
            pin.attributes.append(Attribute("clock", "true"))
        pin.attributes += [Attribute("capacitance", _number((rise + fall) / 2)),
                           Attribute("rise_capacitance", _number(rise)),
                           Attribute("fall_capacitance", _number(fall))]
        if name in model.setup:
            rise_setup, fall_setup = model.setup[name]
            timing = Group("timing")
            timing.attributes += [Attribute("related_pin", _quoted(model.clock)),
                                  Attribute("timing_type", "setup_falling")]
            timing.groups += [_scalar("rise_constraint", rise_setup), _scalar("fall_constraint", fall_setup)]
            pin.groups.append(timing)
        elif name != model.clock:
            raise LibertyError(f"{model.name}: pin {name} has no setup against {model.clock}")
        if name in model.pin_energy:
            rise_energy, fall_energy = model.pin_energy[name]
            power = Group("internal_power")
            power.groups += [_scalar("rise_power", rise_energy), _scalar("fall_power", fall_energy)]
            pin.groups.append(power)
        cell.groups.append(pin)

    for name in model.bias_pins:
        if name not in model.capacitance:
            raise LibertyError(f"{model.name}: bias pin {name} has no capacitance")
        pin = Group("pin", args=[name])
        pin.attributes += [Attribute("direction", "input"),
                           Attribute("capacitance", _number(sum(model.capacitance[name]) / 2))]
        cell.groups.append(pin)

    output = Group("pin", args=[model.output])
    output.attributes += [Attribute("direction", "output"),
                          Attribute("function", _quoted(model.function)),
                          Attribute("max_capacitance", _number(model.max_capacitance))]
    for name in model.inputs:
        if name not in model.rise:
            raise LibertyError(f"{model.name}: pin {name} has no arc to {model.output}")
        arc = model.rise[name]
        timing = Group("timing")
        timing.attributes += [Attribute("related_pin", _quoted(name)),
                              Attribute("timing_sense", "positive_unate"),
                              Attribute("timing_type", "combinational_rise")]
        timing.groups += [_table("cell_rise", DELAY_TEMPLATE, arc.delay, f"{name} delay"),
                          _table("rise_transition", DELAY_TEMPLATE, arc.slew, f"{name} slew")]
        output.groups.append(timing)
    timing = Group("timing")
    timing.attributes += [Attribute("related_pin", _quoted(model.clock)),
                          Attribute("timing_sense", "positive_unate"),
                          Attribute("timing_type", "combinational_fall")]
    timing.groups += [_table("cell_fall", DELAY_TEMPLATE, model.clock_fall.delay, "clock delay"),
                      _table("fall_transition", DELAY_TEMPLATE, model.clock_fall.slew, "clock slew")]
    output.groups.append(timing)
    for name in model.inputs:
        power = Group("internal_power")
        power.attributes.append(Attribute("related_pin", _quoted(name)))
        power.groups.append(_table("rise_power", ENERGY_TEMPLATE, model.rise[name].energy, f"{name} energy"))
        output.groups.append(power)
    power = Group("internal_power")
    power.attributes.append(Attribute("related_pin", _quoted(model.clock)))
    power.groups.append(_table("fall_power", ENERGY_TEMPLATE, model.clock_fall.energy, "clock energy"))
    output.groups.append(power)
    cell.groups.append(output)
    return cell


def write(path, corner, models, command):
    if not models:
        raise LibertyError("no cells to write")
    first = next((model for model in models if isinstance(model, CellModel)), None)
    if first is None:
        raise LibertyError("no gate to take the table indices from")
    if not first.rise:
        raise LibertyError(f"{first.name}: no arcs to {first.output}")
    table = next(iter(first.rise.values())).delay
    library = _library_header(corner, table.slews, table.loads)
    for model in models:
        library.groups.append(_bias_cell(model) if isinstance(model, BiasModel) else _cell(model))
    text = f"/* Generated by {command}. Do not edit. */\n" + str(library) + "\n"
    path.write_text(text)
    return text


def read(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"Liberty file {path} can't be read: {error.strerror}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"Liberty file {path} can't be parsed: {error}") from None
