"""Rule values, layer numbers and routing grid read from the kit at run time."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KITS = ("ihp-sg13g2",)

RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# rules the layout code relies on
RULES = (
    "grid",
    "Act_a", "Act_b",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr",
    "V1_a", "V1_c", "V1_c1",
    "NW_c", "NW_e",
    "pSD_c",
)
AREA_RULES = ("M1_d",)


class KitError(Exception):
    pass


def _nm(value):
    return int(round(value * 1000))


def _text(path, what):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{what} {path} can't be read: {error.strerror}") from None


class Kit:
    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}', known: {', '.join(KITS)}")
        if root is None:
            if "PDK_ROOT" not in os.environ:
                raise KitError("PDK_ROOT is not set")
            root = os.environ["PDK_ROOT"]
        self.name = name
        self.path = Path(root) / name
        if not self.path.is_dir():
            raise KitError(f"kit '{name}' not found under {root}")
        self._rules = self._read_rules(self.path / RULE_TABLE)
        self._layers = self._read_layers(self.path / LAYER_MAP)
        self._tracks = self._read_tracks(self.path / TECH_LEF)
        self.site = self._read_site(self.path / CELL_LEF, "CoreSite")

    # rule table
    @staticmethod
    def _read_rules(path):
        text = _text(path, "rule table")
        try:
            table = json.loads(text)
        except json.JSONDecodeError as error:
            raise KitError(f"rule table {path} is not JSON: {error}") from None
        if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
            raise KitError(f"rule table {path} has no drc_rules section")
        rules = table["drc_rules"]
        for name in RULES:
            if name not in rules:
                raise KitError(f"rule table {path} lacks rule {name}")
            if not isinstance(rules[name], (int, float)) or isinstance(rules[name], bool):
                raise KitError(f"rule {name} in {path} is not a number: {rules[name]!r}")
        return rules

    def rule(self, name):
        """A rule value in nm (an area rule in nm^2)."""
        if name not in RULES:
            raise KitError(f"rule {name} is not in the list of rules the layout code uses")
        value = self._rules[name]
        if name in AREA_RULES:
            return int(round(value * 1e6))
        return _nm(value)

    # layer map
    @staticmethod
    def _read_layers(path):
        try:
            root = ElementTree.parse(path).getroot()
        except OSError as error:
            raise KitError(f"layer map {path} can't be read: {error.strerror}") from None
        except ElementTree.ParseError as error:
            raise KitError(f"layer map {path} is not XML: {error}") from None
        layers = {}
        for entry in root.iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source:
                continue
            match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
            if match:
                layers[name] = (int(match.group(1)), int(match.group(2)))
        if not layers:
            raise KitError(f"layer map {path} names no layers")
        return layers

    def layer(self, name):
        if name not in self._layers:
            raise KitError(f"layer map has no layer {name}")
        return self._layers[name]

    # routing grid
    @staticmethod
    def _read_tracks(path):
        text = _text(path, "technology LEF")
        tracks = {}
        for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.S | re.M):
            body = match.group(2)
            direction = re.search(r"DIRECTION\s+(\w+)", body)
            pitch = re.search(r"PITCH\s+([\d.]+)", body)
            offset = re.search(r"OFFSET\s+([\d.]+)", body)
            if direction and pitch:
                tracks[match.group(1)] = (
                    direction.group(1),
                    _nm(float(pitch.group(1))),
                    _nm(float(offset.group(1))) if offset else 0,
                )
        return tracks

    def tracks(self, layer):
        """(direction, pitch in nm, offset in nm) of a routing layer."""
        if layer not in self._tracks:
            raise KitError(f"technology LEF has no routing layer {layer}")
        return self._tracks[layer]

    @staticmethod
    def _read_site(path, name):
        text = _text(path, "cell LEF")
        block = re.search(rf"^SITE\s+{name}\s*\n(.*?)^END\s+{name}\b", text, re.S | re.M)
        size = block and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block.group(1))
        if not size:
            raise KitError(f"cell LEF {path} has no site {name} with a size")
        return name, _nm(float(size.group(1))), _nm(float(size.group(2)))
