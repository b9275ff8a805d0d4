# Rule table tests

import json
import os
from pathlib import Path

import pytest

from clatchgen.rules import (
    FALLBACK_FILE, KIT, MAP_FILE, PROPERTIES_FILE, RULES_FILE,
    KitError, RuleError, RuleTable, build_table, write_table,
)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KINDS = Path(__file__).resolve().parents[1] / "rules" / "kinds.csv"

SMALL_MAP = """\
# EDI map
Metal1           NET,SPNET,PIN,LEFPIN,VIA     8                  0
Metal1           PIN,LEFPIN                   8                  2
Metal1           FILL                         8                  22
NAME             Metal1/PIN                   8                  25
Via1             PIN                          19                 0
Via1             VIA                          19                 0
COMP             ALL                          189                0
"""

SMALL_PROPERTIES = """\
<?xml version='1.0' encoding='UTF-8'?>
<layer-properties>
 <properties><name>Activ.drawing</name><source>1/0</source></properties>
 <properties><name>Cont.drawing</name><source>6/0</source></properties>
 <properties><name>Metal1.drawing</name><source>8/5</source></properties>
</layer-properties>
"""


def make_kit(root, rules, fallback=None, kinds="rule,kind,layers,companions\n"):
    kit = root / "pdk" / KIT
    contents = {
        RULES_FILE: json.dumps({"drc_rules": rules}),
        FALLBACK_FILE: json.dumps({"drc_rules": fallback or {"grid": 0.005}}),
        MAP_FILE: SMALL_MAP,
        PROPERTIES_FILE: SMALL_PROPERTIES,
    }
    for name, text in contents.items():
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text(text)
    (root / "kinds.csv").write_text(kinds)
    return root / "pdk", root / "kinds.csv"


@pytest.fixture(scope="module")
def kit_table():
    print(f"building the rule table from {PDK_ROOT}")
    return build_table(PDK_ROOT, KIT, KINDS)


@pytest.fixture(scope="module")
def table(kit_table):
    return RuleTable(kit_table, "kit table")


# kit table

def test_kit_table_builds(kit_table):
    kit = PDK_ROOT / KIT
    primary = json.loads((kit / RULES_FILE).read_text())["drc_rules"]
    fallback = json.loads((kit / FALLBACK_FILE).read_text())["drc_rules"]
    documented = {"npnG2_c", "npnG2_d", "npnG2_d1", "npnG2_d2", "npnG2_e"}
    assert set(kit_table["rules"]) == set(primary) | set(fallback) | documented
    assert kit_table["rules"]["npnG2_c"]["source"] == "SG13G2 Layout Rules, section 6.1.3"
    assert kit_table["generator"] == "clatchgen rules"
    assert kit_table["kit"] == KIT
    assert kit_table["grid"] == 0.005
    assert kit_table["sources"]["rules"] == f"{KIT}/{RULES_FILE}"
    assert kit_table["layers"]["Metal1.drawing"] == [8, 0]
    assert kit_table["layers"]["Activ.drawing"] == [1, 0]
    assert kit_table["rules"]["M1_b"] == {
        "value": 0.18, "unit": "um", "source": "sg13g2_tech_mod.json", "kind": "space",
        "layers": ["Metal1"], "companions": [], "flag": None}


def test_not_a_number_kept(kit_table):
    entry = kit_table["rules"]["LBE_h"]
    assert entry["flag"] == "not a number"
    assert entry["value"] == "No value"


def test_off_grid_kept(kit_table):
    entry = kit_table["rules"]["Cnt_c_sram"]
    assert entry["flag"] == "off grid"
    assert entry["value"] == 0.006
    assert entry["source"] == "sg13g2_tech_default.json"


def test_zero_kept(kit_table, table):
    entry = kit_table["rules"]["M1_c"]
    assert entry["flag"] == "zero: overlap allowed"
    assert entry["companions"] == ["Cnt_h", "M1_c1"]
    assert table.value("M1_c") == 0.0


def test_count(kit_table):
    entry = kit_table["rules"]["Cnt_b1_nr"]
    assert (entry["flag"], entry["unit"], entry["value"]) == ("count", "", 4)


def test_area_has_no_grid_check(kit_table, tmp_path):
    entry = kit_table["rules"]["Act_d"]
    assert (entry["kind"], entry["unit"], entry["flag"]) == ("area", "um2", None)

    # without its kinds row the same value reads as an off-grid length
    bare = tmp_path / "kinds.csv"
    bare.write_text("rule,kind,layers,companions\n")
    entry = build_table(PDK_ROOT, KIT, bare)["rules"]["Act_d"]
    assert (entry["unit"], entry["flag"]) == ("um", "off grid")


def test_kinds_layers_exist(kit_table):
    for key, entry in kit_table["rules"].items():
        for layer in entry["layers"]:
            assert f"{layer}.drawing" in kit_table["layers"], key


# table lookups

@pytest.mark.parametrize("key", ["NO_SUCH_RULE", "LBE_h", "Cnt_c_sram"])
def test_value_refuses(table, key):
    with pytest.raises(RuleError, match=key):
        table.value(key)


def test_value_and_layer(table):
    assert table.value("M1_a") == 0.16
    assert table.layer("Metal1.drawing") == (8, 0)
    with pytest.raises(RuleError, match="Metal9.drawing"):
        table.layer("Metal9.drawing")


@pytest.mark.parametrize("keys", [["LBE_h", "M1_a", "NO_SUCH_RULE"], ["NO_SUCH_RULE", "M1_a", "LBE_h"]])
def test_require_lists_every_bad_key(table, keys):
    table.require(["M1_a", "M1_b", "M1_c"])
    with pytest.raises(RuleError) as caught:
        table.require(keys)
    assert "LBE_h" in str(caught.value) and "NO_SUCH_RULE" in str(caught.value)
    assert "M1_a" not in str(caught.value)


def test_snap(table):
    assert table.snap(0.0124) == 0.01
    assert table.snap(0.0125) == 0.015
    assert table.snap(0.0126) == 0.015
    assert table.snap(1.0) == 1.0


# errors

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        build_table(PDK_ROOT, "nokit", KINDS)


def test_missing_kit_file(tmp_path):
    root, kinds = make_kit(tmp_path, {"grid": 0.005})
    (root / KIT / MAP_FILE).unlink()
    with pytest.raises(KitError, match="sg13g2.map"):
        build_table(root, KIT, kinds)


def test_garbled_kit_files(tmp_path):
    root, kinds = make_kit(tmp_path, {"grid": 0.005})
    (root / KIT / RULES_FILE).write_text('{"drc_rules": {"M1_a": 0.16,')
    with pytest.raises(KitError, match="sg13g2_tech_mod.json"):
        build_table(root, KIT, kinds)

    root, kinds = make_kit(tmp_path, {"grid": 0.005})
    (root / KIT / MAP_FILE).write_text(SMALL_MAP + "Metal2 NET ten 0\n")
    with pytest.raises(KitError, match="line 9"):
        build_table(root, KIT, kinds)

    root, kinds = make_kit(tmp_path, {"grid": 0.005})
    (root / KIT / PROPERTIES_FILE).write_text(SMALL_PROPERTIES.replace("6/0", "six"))
    with pytest.raises(KitError, match="Cont.drawing"):
        build_table(root, KIT, kinds)

    root, kinds = make_kit(tmp_path, {"grid": "fine"})
    with pytest.raises(KitError, match="grid"):
        build_table(root, KIT, kinds)


def test_table_file_errors(tmp_path):
    missing = tmp_path / "none.json"
    with pytest.raises(RuleError, match="none.json"):
        RuleTable.load(missing)

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"grid": 0.005, "rules": {')
    with pytest.raises(RuleError, match="garbled.json"):
        RuleTable.load(garbled)

    hollow = tmp_path / "hollow.json"
    hollow.write_text('{"grid": 0.005, "layers": {}}')
    with pytest.raises(RuleError, match="hollow.json: rules"):
        RuleTable.load(hollow)


# kit file merge and flags

def test_fallback_only_for_missing_keys(tmp_path):
    root, kinds = make_kit(
        tmp_path,
        {"grid": 0.005, "A_a": 0.2, "A_b": 0.3, "A_c": 0.4},
        {"grid": 0.005, "A_a": 0.2, "A_b": 0.25, "A_d": 0.5, "A_e": 0.6})
    rules = build_table(root, KIT, kinds)["rules"]
    assert (rules["A_a"]["source"], rules["A_a"]["flag"]) == ("sg13g2_tech_mod.json", None)
    assert (rules["A_c"]["source"], rules["A_c"]["value"]) == ("sg13g2_tech_mod.json", 0.4)
    assert (rules["A_d"]["source"], rules["A_d"]["value"]) == ("sg13g2_tech_default.json", 0.5)
    assert (rules["A_b"]["value"], rules["A_b"]["flag"]) == (0.3, "files disagree")


def test_files_disagree_both_orders(tmp_path):
    for primary, fallback in ((0.3, 0.25), (0.25, 0.3)):
        root, kinds = make_kit(tmp_path, {"grid": 0.005, "A_b": primary}, {"grid": 0.005, "A_b": fallback})
        assert build_table(root, KIT, kinds)["rules"]["A_b"]["flag"] == "files disagree"


def test_grid_tolerance(tmp_path):
    root, kinds = make_kit(tmp_path, {"grid": 0.005, "A_a": 0.1 + 1e-9, "A_b": 0.1 + 1e-5, "A_c": 0.29})
    rules = build_table(root, KIT, kinds)["rules"]
    assert rules["A_a"]["flag"] is None
    assert rules["A_b"]["flag"] == "off grid"
    assert rules["A_c"]["flag"] is None


def test_map_wins_over_properties(tmp_path):
    root, kinds = make_kit(tmp_path, {"grid": 0.005})
    layers = build_table(root, KIT, kinds)["layers"]
    assert layers["Metal1.drawing"] == [8, 0]
    assert layers["Metal1.pin"] == [8, 2]
    assert layers["Metal1.text"] == [8, 25]
    assert layers["Activ.drawing"] == [1, 0]
    assert "Via1.pin" not in layers


@pytest.mark.parametrize("entry, message", [
    ("<properties><name>Metal2.drawing</name></properties>", "Metal2.drawing: named layer has no source"),
    ("<properties><name>Metal2.drawing</name><source>10-0</source></properties>", "is not layer/datatype"),
])
def test_garbled_properties_entry_stops(tmp_path, entry, message):
    root, kinds = make_kit(tmp_path, {"grid": 0.005})
    path = root / KIT / PROPERTIES_FILE
    path.write_text(SMALL_PROPERTIES.replace("</layer-properties>", f" {entry}\n</layer-properties>"))
    with pytest.raises(KitError, match=message):
        build_table(root, KIT, kinds)


# kinds file

def test_kinds_file_errors(tmp_path):
    header = "rule,kind,layers,companions\n"
    cases = [
        (header + "M1_z,width,Metal1,\n", "M1_z"),
        (header + "M1_a,widht,Metal1,\n", "widht"),
        (header + "M1_a,width,Metal9,\n", "Metal9"),
        (header + "M1_a,width,Metal1\n", "line 2"),
        (header + "M1_a,width,Metal1,\nM1_a,space,Metal1,\n", "M1_a"),
        ("rule,kind\n", "header"),
    ]
    for text, name in cases:
        root, kinds = make_kit(tmp_path, {"grid": 0.005, "M1_a": 0.16}, kinds=text)
        with pytest.raises(RuleError, match=name) as caught:
            build_table(root, KIT, kinds)
        assert "kinds.csv" in str(caught.value)

    with pytest.raises(RuleError, match="nothere.csv"):
        build_table(PDK_ROOT, KIT, tmp_path / "nothere.csv")


def test_listed_rule_must_be_usable(tmp_path):
    listed = tmp_path / "kinds.csv"
    listed.write_text("rule,kind,layers,companions\nCnt_c_sram,enclosure,Activ Cont,\nLBE_h,space,LBE,\n")
    with pytest.raises(RuleError) as caught:
        build_table(PDK_ROOT, KIT, listed)
    assert "Cnt_c_sram" in str(caught.value) and "LBE_h" in str(caught.value)


# writing

def test_write_and_load(kit_table, tmp_path):
    path = tmp_path / "rules" / "sg13g2_rules.json"
    write_table(kit_table, path)
    text = path.read_text()
    document = json.loads(text)
    assert document["note"].startswith("generated by clatchgen rules from ")
    assert text.startswith('{\n "generator"')
    assert list(document) == sorted(document)
    loaded = RuleTable.load(path)
    assert loaded.value("M1_b") == 0.18
    assert loaded.layer("Metal1.drawing") == (8, 0)
    assert loaded.grid == 0.005


def test_failed_write_leaves_nothing(kit_table, tmp_path):
    broken = dict(kit_table, rules={"M1_a": {"value": object()}})
    path = tmp_path / "table.json"
    with pytest.raises(RuleError, match="table.json"):
        write_table(broken, path)
    assert list(tmp_path.iterdir()) == []

    # an earlier table stays whole
    write_table(kit_table, path)
    before = path.read_text()
    with pytest.raises(RuleError):
        write_table(dict(kit_table, grid=float("nan")), path)
    assert path.read_text() == before
    assert [item.name for item in tmp_path.iterdir()] == ["table.json"]
