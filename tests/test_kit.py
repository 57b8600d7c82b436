import json
import shutil

import pytest

from ardom import kit as kit_module
from ardom.kit import Kit, KitError

from conftest import CASES


def test_rules_layers_and_tracks_come_from_the_kit(kit):
    assert kit.rule("Cnt_a") == 160
    assert kit.rule("M1_d") == 90000
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("prBoundary.boundary") == (189, 4)
    assert kit.tracks("Metal2") == ("VERTICAL", 480, 0)
    assert kit.site == ("CoreSite", 480, 3780)


def test_unknown_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_rule_table(kit_copy):
    (kit_copy / kit_module.RULE_TABLE).unlink()
    with pytest.raises(KitError, match="rule table .* can't be read"):
        Kit(root=kit_copy.parent)


def test_garbled_rule_table(kit_copy):
    shutil.copy(CASES / "kit" / "garbled_rules.json", kit_copy / kit_module.RULE_TABLE)
    with pytest.raises(KitError, match="is not JSON"):
        Kit(root=kit_copy.parent)


def test_missing_rule(kit_copy):
    path = kit_copy / kit_module.RULE_TABLE
    table = json.loads(path.read_text())
    del table["drc_rules"]["Cnt_f"]
    path.write_text(json.dumps(table))
    with pytest.raises(KitError, match="lacks rule Cnt_f"):
        Kit(root=kit_copy.parent)


def test_rule_that_is_not_a_number(kit_copy):
    path = kit_copy / kit_module.RULE_TABLE
    table = json.loads(path.read_text())
    table["drc_rules"]["Gat_a"] = "0.13"
    path.write_text(json.dumps(table))
    with pytest.raises(KitError, match="Gat_a .* is not a number"):
        Kit(root=kit_copy.parent)


def test_rule_outside_the_used_list(kit):
    with pytest.raises(KitError, match="TM1_a"):
        kit.rule("TM1_a")


def test_missing_layer(kit):
    with pytest.raises(KitError, match="no layer Metal9.drawing"):
        kit.layer("Metal9.drawing")


def test_garbled_layer_map(kit_copy):
    shutil.copy(CASES / "kit" / "garbled_layers.lyp", kit_copy / kit_module.LAYER_MAP)
    with pytest.raises(KitError, match="is not XML"):
        Kit(root=kit_copy.parent)


def test_empty_layer_map(kit_copy):
    shutil.copy(CASES / "kit" / "no_layers.lyp", kit_copy / kit_module.LAYER_MAP)
    with pytest.raises(KitError, match="names no layers"):
        Kit(root=kit_copy.parent)


def test_missing_kit_folder(tmp_path):
    with pytest.raises(KitError, match="not found"):
        Kit(root=tmp_path)


def test_missing_technology_lef(kit_copy):
    (kit_copy / kit_module.TECH_LEF).unlink()
    with pytest.raises(KitError, match="technology LEF .* can't be read"):
        Kit(root=kit_copy.parent)


def test_technology_lef_without_metal2(kit_copy):
    path = kit_copy / kit_module.TECH_LEF
    path.write_text(path.read_text().replace("LAYER Metal2", "LAYER Metal2x").replace("END Metal2", "END Metal2x"))
    with pytest.raises(KitError, match="no routing layer Metal2"):
        Kit(root=kit_copy.parent).tracks("Metal2")


def test_cell_lef_without_the_site(kit_copy):
    path = kit_copy / kit_module.CELL_LEF
    path.write_text(path.read_text().replace("SITE  CoreSite", "SITE  OtherSite").replace("END  CoreSite", "END  OtherSite"))
    with pytest.raises(KitError, match="no site CoreSite"):
        Kit(root=kit_copy.parent)
