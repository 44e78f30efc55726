import json

import pytest

from heavyoxide import build
from heavyoxide.rules import RuleError, Rules, rules, snap_down, snap_up
from heavyoxide.template import template


def kit_json(table):
    return json.loads(table.json_path.read_text())["drc_rules"]


def test_every_value_used_is_the_kits():
    table = rules()
    template()
    for name in build.DRAWN:
        build.generate(name)
    raw = kit_json(table)
    assert len(table.used) > 20
    for name in table.used:
        assert table[name] == raw[name], name


def test_the_json_is_the_one_run_drc_reads():
    table = rules()
    assert table.json_path.name == "sg13g2_tech_mod.json"
    assert table.json_path.parent.name == "sg13g2_pycell_lib"


def test_manual_and_json_names_agree():
    assert rules()["Gat.a3"] == rules()["Gat_a3"] == kit_json(rules())["Gat_a3"]


def test_unknown_rule_fails():
    with pytest.raises(RuleError, match="no rule Gat.zz"):
        rules()["Gat.zz"]


def test_rule_that_is_no_number_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"Gat_a3": "wide"}}))
    with pytest.raises(RuleError, match="not a number"):
        Rules(drc_json=path)["Gat.a3"]


def test_missing_json_fails(tmp_path):
    with pytest.raises(RuleError, match="no DRC rule JSON"):
        Rules(drc_json=tmp_path / "absent.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"Gat_a3": 0.45,')
    with pytest.raises(RuleError, match="is not a DRC rule JSON"):
        Rules(drc_json=path)


def test_json_without_rules_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {}}')
    with pytest.raises(RuleError, match="holds no drc_rules"):
        Rules(drc_json=path)


def test_wrong_kit_fails():
    with pytest.raises(RuleError, match="no kit nokit"):
        Rules(kit="nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        Rules()


def test_layers_come_from_the_kit_map():
    table = rules()
    assert table.layer("Activ") == (1, 0)
    assert table.layer("Metal1.pin") == (8, 2)
    assert table.layer("ThickGateOx") == (44, 0)
    with pytest.raises(RuleError, match="no layer Nolayer.drawing"):
        table.layer("Nolayer")


def test_garbled_layer_map_fails(tmp_path):
    table = Rules()
    table.layer_path = tmp_path / "broken.lyp"
    table.layer_path.write_text("<layer-properties><properties><name>Activ")
    with pytest.raises(RuleError, match="can't be read"):
        table.layer("Activ")


def test_pitches_come_from_the_tech_lef():
    assert rules().pitch("Metal1") == 0.42
    assert rules().pitch("Metal2") == 0.48
    with pytest.raises(RuleError, match="no PITCH for Metal9"):
        rules().pitch("Metal9")


def test_snap_rounds_up_to_the_grid():
    assert snap_up(0.42) == 0.42
    assert snap_up(0.4201) == 0.425
    assert snap_up(0.4249) == 0.425


def test_snapping_rounds_each_way_to_the_grid():
    assert snap_up(0.121) == pytest.approx(0.125) and snap_down(0.124) == pytest.approx(0.12)
    assert snap_up(0.125) == snap_down(0.125) == pytest.approx(0.125)
    assert snap_down(-0.121) == pytest.approx(-0.125)
