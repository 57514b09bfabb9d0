import re

import pytest

from ebhvdetgen import kit, rules


def replace(text, key, value):
    """Set key = value on the first line that assigns key."""
    pattern = re.compile(rf"^{re.escape(key)} = .*$", re.M)
    assert pattern.search(text), key
    return pattern.sub(f"{key} = {value}", text, count=1)


def drop(text, key):
    return re.sub(rf"^{re.escape(key)} = .*\n", "", text, count=1, flags=re.M)


def test_table_loads_and_matches_kit_layers():
    table = rules.load()
    rules.check_layers(table, kit.layer_properties(table["kit"]))
    assert table["row.height"] == 5.04
    assert table.nm(0.45) == 450


@pytest.mark.parametrize("key", ["height", "gate_pitch", "tgo_grow", "m1_blocked", "Cnt_f", '"Metal1.pin"'])
def test_missing_key_fails(table_text, write_table, key):
    with pytest.raises(rules.RuleError, match="missing key"):
        rules.load(write_table(drop(table_text, key)))


@pytest.mark.parametrize("key,value", [("height", '"tall"'), ("gate_length", "true"),
                                       ("m1_blocked", '["one"]'), ('"Metal1.pin"', "[8]")])
def test_garbled_value_fails(table_text, write_table, key, value):
    with pytest.raises(rules.RuleError, match="must be"):
        rules.load(write_table(replace(table_text, key, value)))


def test_unreadable_toml_fails(write_table):
    with pytest.raises(rules.RuleError, match="not readable"):
        rules.load(write_table("[row\nheight = 5.04"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not found"):
        rules.load(tmp_path / "none.toml")


@pytest.mark.parametrize("key,inside,outside", [
    ("gate_length", "0.40", "0.395"),
    ("min_width", "0.15", "0.145"),
    ("tgo_grow", "0.43", "0.265"),
    ("max_spacing", "40.0", "40.005"),
    ("site_width", "0.48", "0.195"),
])
def test_value_just_past_range_fails(table_text, write_table, key, inside, outside):
    if key != "gate_length" and key != "site_width":
        rules.load(write_table(replace(table_text, key, inside)))
    with pytest.raises(rules.RuleError, match="outside"):
        rules.load(write_table(replace(table_text, key, outside)))


def test_gate_length_below_kit_rule_fails(table_text, write_table):
    with pytest.raises(rules.RuleError, match="Gat.a3"):
        rules.load(write_table(replace(table_text, "gate_length", "0.44")))


def test_nwell_edge_just_past_nw_d1_fails(table_text, write_table):
    # the NMOS band ends at 1.50, so NW.d1 (0.62) puts the NWell edge at 2.12 or above
    rules.load(write_table(replace(table_text, "nwell_y0", "2.12")))
    with pytest.raises(rules.RuleError, match="NW.d1"):
        rules.load(write_table(replace(table_text, "nwell_y0", "2.115")))


def test_off_grid_value_fails(table_text, write_table):
    with pytest.raises(rules.RuleError, match="grid"):
        rules.load(write_table(replace(table_text, "nwell_side", "0.312")))


def test_wrong_kit_fails(table_text, write_table):
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.load(write_table(replace(table_text, "kit", '"nokit"')))
    with pytest.raises(rules.RuleError, match="nokit"):
        kit.root("nokit")


def test_layer_number_differing_from_kit_fails(tmp_path):
    table = rules.load()
    lyp = tmp_path / "kit.lyp"
    lyp.write_text(kit.layer_properties(table["kit"]).read_text().replace("<source>8/2</source>", "<source>8/3</source>"))
    with pytest.raises(rules.RuleError, match="Metal1.pin"):
        rules.check_layers(table, lyp)


def test_signal_tracks_clear_the_rails():
    # DR-12: a minimum Metal1 wire on a signal track keeps M1.e from the 0.44 um rails
    table = rules.load()
    half_rail = table["rail.width"] / 2
    half_wire = table.rule("M1_a") / 2
    for y in table.signal_tracks():
        gap = min(y - half_wire - half_rail, table["row.height"] - half_rail - (y + half_wire))
        assert gap >= table.rule("M1_e") - 1e-9, y
    blocked = [table.m1_tracks()[i] for i in table["tracks.m1_blocked"]]
    for y in blocked:
        assert y - half_wire - half_rail < table.rule("M1_e") or \
            table["row.height"] - half_rail - (y + half_wire) < table.rule("M1_e")
