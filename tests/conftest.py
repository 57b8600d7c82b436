import os
import re
import shutil
from pathlib import Path

import pytest

from ardom import kit as kit_module
from ardom.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture
def kit_copy(tmp_path):
    """A kit folder holding copies of the files the generator reads, for damaging."""
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    target = tmp_path / "ihp-sg13g2"
    for name in (kit_module.RULE_TABLE, kit_module.LAYER_MAP, kit_module.TECH_LEF, kit_module.CELL_LEF):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    return target


def read_lef(text):
    pins, obstruction = {}, []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = pins.setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            current = obstruction
        elif words[:1] == ["RECT"]:
            current.append(tuple(round(float(v) * 1000) for v in words[1:5]))
        elif words[:1] == ["END"] and len(words) == 2 and words[1] in pins:
            current = None
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    return pins, obstruction, (float(size.group(1)), float(size.group(2)))
