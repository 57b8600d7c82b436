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


class SizingError(ValueError):
    pass


def nm(value):
    """um to nm, snapped to the kit's 5 nm grid."""
    return int(round(value * 1000 / GRID_NM)) * GRID_NM


@dataclass(frozen=True)
class Footed:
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

    @property
    def keeper_ratio(self):
        """Keeper W/L over one network device's W/L, mobility left out."""
        return (self.keeper_width / self.keeper_length) / (self.network_width / self.network_length)


def _table(path, style, keys):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SizingError(f"sizing table {path} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing table {path} is not TOML: {error}") from None
    if style not in data:
        raise SizingError(f"sizing table {path} has no [{style}] table")
    table = data[style]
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
    unknown = set(table) - set(keys)
    if unknown:
        raise SizingError(f"[{style}] in {path} has unknown keys: {', '.join(sorted(unknown))}")
    return values


def footed(path, fan_in=16):
    return Footed(fan_in=fan_in, **_table(path, "footed", FOOTED_KEYS))
