"""Sizing tables: one TOML file per fan-in, one table per style, lengths in um."""

import tomllib
from dataclasses import dataclass

GRID_NM = 5

FOOTED_KEYS = {
    "network_width": float, "network_length": float, "footer_fingers": int,
    "precharge_width": float, "precharge_length": float,
    "keeper_width": float, "keeper_length": float,
    "output_p_width": float, "output_p_fingers": int, "output_n_width": float,
    "output_length": float,
}

DIODE_KEYS = {
    "network_width": float, "network_length": float,
    "diode_width": float, "diode_fingers": int,
    "mirror_width": float, "mirror_fingers": int,
    "footer_width": float, "footer_fingers": int,
    "discharge_width": float, "clock_p_width": float, "clock_n_width": float,
    "precharge_width": float, "precharge_length": float,
    "keeper_width": float, "keeper_length": float,
    "output_p_width": float, "output_p_fingers": int, "output_n_width": float,
    "output_length": float,
}


LOWSWING_KEYS = {
    "network_width": float, "network_length": float,
    "precharge_width": float, "precharge_length": float,
    "keeper_width": float, "keeper_length": float, "keeper_switch_width": float,
    "footer_width": float, "footer_length": float, "discharge_width": float,
    "pulldown_width": float, "pulldown_fingers": int,
    "e_hold_width": float, "e_hold_length": float,
    "output_p_width": float, "output_p_fingers": int, "output_n_width": float,
    "output_discharge_width": float, "output_length": float,
    "clock_p_width": float, "clock_n_width": float,
}

# [lowswing] keys a table may leave out, each with its default: a number, or the key whose value
# it takes. A width of 0 draws no device: no ME2 for the E clear width, no MEP (p-device from
# VREF on CLK) for the E precharge width, and no MEN (n-device from VDD on D) for the n-device's.
# E needs one of the two precharge devices.
LOWSWING_OPTIONAL = {
    "output_n_length": "output_length",
    "e_clear_width": 0,
    "e_clear_length": "network_length",
    "e_precharge_width": 0,
    "e_precharge_n_width": 0,
    "e_precharge_n_length": "network_length",
}

BIAS_KEYS = {
    "replica_fingers": int,
    "mirror_width": float, "mirror_length": float,
    "decap_width": float, "decap_length": float, "decap_fingers": int,
    "source_width": float, "source_length": float, "source_fingers": int,
    "vref_cap_width": float, "vref_cap_length": float, "vref_cap_fingers": int,
}


class SizingError(ValueError):
    pass


def nm(value):
    """um to nm, snapped to the kit's 5 nm grid."""
    return int(round(value * 1000 / GRID_NM)) * GRID_NM


class _Keeper:
    @property
    def keeper_ratio(self):
        """Keeper W/L over one network device's W/L, mobility left out."""
        return (self.keeper_width / self.keeper_length) / (self.network_width / self.network_length)


@dataclass(frozen=True)
class Footed(_Keeper):
    fan_in: int
    network_width: int
    network_length: int
    footer_fingers: int
    precharge_width: int
    precharge_length: int
    keeper_width: int
    keeper_length: int
    output_p_width: int
    output_p_fingers: int
    output_n_width: int
    output_length: int


@dataclass(frozen=True)
class Diode(_Keeper):
    """Widths are per finger. Devices without a length of their own use network_length."""
    fan_in: int
    network_width: int
    network_length: int
    diode_width: int
    diode_fingers: int
    mirror_width: int
    mirror_fingers: int
    footer_width: int
    footer_fingers: int
    discharge_width: int
    clock_p_width: int
    clock_n_width: int
    precharge_width: int
    precharge_length: int
    keeper_width: int
    keeper_length: int
    output_p_width: int
    output_p_fingers: int
    output_n_width: int
    output_length: int


@dataclass(frozen=True)
class Lowswing:
    """Widths are per finger. Devices without a length of their own use network_length."""
    fan_in: int
    network_width: int
    network_length: int
    precharge_width: int
    precharge_length: int
    keeper_width: int
    keeper_length: int
    keeper_switch_width: int
    footer_width: int
    footer_length: int
    discharge_width: int
    pulldown_width: int
    pulldown_fingers: int
    e_hold_width: int
    e_hold_length: int
    output_p_width: int
    output_p_fingers: int
    output_n_width: int
    output_discharge_width: int
    output_length: int
    clock_p_width: int
    clock_n_width: int
    output_n_length: int
    e_clear_width: int
    e_clear_length: int
    e_precharge_width: int
    e_precharge_n_width: int
    e_precharge_n_length: int


@dataclass(frozen=True)
class Bias:
    """The replica copies the low-swing network's finger width and length."""
    replica_width: int
    replica_length: int
    replica_fingers: int
    mirror_width: int
    mirror_length: int
    decap_width: int
    decap_length: int
    decap_fingers: int
    source_width: int
    source_length: int
    source_fingers: int
    vref_cap_width: int
    vref_cap_length: int
    vref_cap_fingers: int


def _load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizingError(f"sizing table {path} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing table {path} is not TOML: {error}") from None


def _table(path, style, keys, optional=None, overrides=None):
    optional = optional or {}
    data = _load(path)
    if style not in data:
        raise SizingError(f"sizing table {path} has no [{style}] table")
    table = {**data[style], **(overrides or {})}
    values = {}
    for key, kind in keys.items():
        if key not in table:
            raise SizingError(f"[{style}] in {path} lacks {key}")
        value = table[key]
        if kind is int and (not isinstance(value, int) or isinstance(value, bool) or value < 1):
            raise SizingError(f"[{style}] {key} in {path} must be a whole number of at least 1")
        if kind is float and (not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0):
            raise SizingError(f"[{style}] {key} in {path} must be a positive length in um")
        values[key] = nm(value) if kind is float else value
    for key, default in optional.items():
        if key not in table:
            values[key] = values[default] if isinstance(default, str) else default
            continue
        value = table[key]
        may_be_off = default == 0
        if (not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0
                or (value == 0 and not may_be_off)):
            wanted = "a length in um, or 0 for none" if may_be_off else "a positive length in um"
            raise SizingError(f"[{style}] {key} in {path} must be {wanted}")
        values[key] = nm(value)
    unknown = set(table) - set(keys) - set(optional)
    if unknown:
        raise SizingError(f"[{style}] in {path} has unknown keys: {', '.join(sorted(unknown))}")
    return values


def footed(path, fan_in=16):
    return Footed(fan_in=fan_in, **_table(path, "footed", FOOTED_KEYS))


def diode(path, fan_in=16):
    return Diode(fan_in=fan_in, **_table(path, "diode", DIODE_KEYS))


def lowswing(path, fan_in=16, overrides=None):
    """overrides: [lowswing] keys in um that replace or add to the table's."""
    values = _table(path, "lowswing", LOWSWING_KEYS, LOWSWING_OPTIONAL, overrides)
    if not values["e_precharge_width"] and not values["e_precharge_n_width"]:
        raise SizingError(f"[lowswing] in {path} draws no E precharge device: e_precharge_width and "
                          "e_precharge_n_width are both 0")
    return Lowswing(fan_in=fan_in, **values)


def bias(path, fan_in=16):
    gate = lowswing(path, fan_in)
    return Bias(replica_width=gate.network_width, replica_length=gate.network_length,
                **_table(path, "bias", BIAS_KEYS))
