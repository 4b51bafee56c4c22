import json

import pytest

from isoslice import frame, kit
from isoslice.kit import KitError
from isoslice.lef import layer_names

KIT_FRAME = json.loads(frame.FRAME_FILE.read_text())


def table(tmp_path, *entries, root="layer-properties"):
    body = "".join(f"  <properties>{entry}</properties>\n" for entry in entries)
    path = tmp_path / "layers.lyp"
    path.write_text(f"<?xml version='1.0' encoding='UTF-8'?>\n<{root}>\n{body}</{root}>\n")
    return path


def entry(name, source):
    return f"<name>{name}</name><source>{source}</source>"


# KIT TABLE
def test_kit_table_has_every_layer_the_writers_use():
    numbers = kit.layer_numbers(frame.kit_file(KIT_FRAME, "layer_table"), layer_names() + list(frame.CHANNEL_LAYERS))
    for metal in ("Metal1", "Metal2", "Metal3"):
        drawing, pin, text = (numbers[f"{metal}.{purpose}"] for purpose in ("drawing", "pin", "text"))
        assert drawing[0] == pin[0] == text[0]
        assert len({drawing, pin, text}) == 3
    assert len({numbers[f"{metal}.drawing"] for metal in ("Metal1", "Metal2", "Metal3", "Metal4")}) == 4


# LAYER TABLE READER
def test_small_table_is_read(tmp_path):
    path = table(tmp_path, entry("Alpha.drawing", "7/0"), entry("Alpha.pin", "7/2@1"),
                 "<name>Group</name><group-members>" + entry("Beta.drawing", " 9/0 ") + "</group-members>",
                 entry("Gamma.any", "*/*"), "<name>Delta.drawing</name>")
    assert kit.read_layers(path) == {"Alpha.drawing": (7, 0), "Alpha.pin": (7, 2), "Beta.drawing": (9, 0)}


def test_repeated_entry_with_same_numbers_is_accepted(tmp_path):
    path = table(tmp_path, entry("Alpha.drawing", "7/0"), entry("Alpha.drawing", "7/0"))
    assert kit.read_layers(path) == {"Alpha.drawing": (7, 0)}


@pytest.mark.parametrize("entries", [
    [entry("Alpha.drawing", "7/0"), entry("Alpha.drawing", "8/0")],
    [entry("Alpha.drawing", "8/0"), entry("Alpha.drawing", "7/0")],
])
def test_conflicting_entries_fail(tmp_path, entries):
    with pytest.raises(KitError, match="layer Alpha.drawing is given as"):
        kit.read_layers(table(tmp_path, *entries))


def test_missing_names_are_all_listed(tmp_path):
    path = table(tmp_path, entry("Alpha.drawing", "7/0"))
    assert kit.layer_numbers(path, ["Alpha.drawing"]) == {"Alpha.drawing": (7, 0)}
    with pytest.raises(KitError, match="the layer table has no Beta.drawing, Beta.pin$"):
        kit.layer_numbers(path, ["Beta.drawing", "Alpha.drawing", "Beta.pin"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(KitError, match="no such layer table"):
        kit.read_layers(tmp_path / "absent.lyp")


@pytest.mark.parametrize("content, message", [
    ("", "unreadable layer table"),
    ("<layer-properties><properties><name>Alpha", "unreadable layer table"),
    (b"\xff\xfe<layer-properties/>", "unreadable layer table"),
    ("<layer-properties></layer-properties>", "no layer with a number"),
    ("<other>" + entry("Alpha.drawing", "7/0") + "</other>", "not a layer table"),
])
def test_garbled_table_fails(tmp_path, content, message):
    path = tmp_path / "layers.lyp"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    with pytest.raises(KitError, match=message):
        kit.read_layers(path)


# RULE TABLE READER
def test_kit_rules_are_numbers():
    rules = kit.read_rules(frame.kit_file(KIT_FRAME, "rule_table"))
    for name in KIT_FRAME["channel_rules"]:
        assert kit.rule(rules, name) > 0


@pytest.mark.parametrize("value, message", [
    ("0.2", "is '0.2', not a number"),
    (True, "is True, not a number"),
    (None, "is None, not a number"),
])
def test_rule_that_is_not_a_number_fails(value, message):
    with pytest.raises(KitError, match=message):
        kit.rule({"Mn_a": value}, "Mn_a")


def test_unknown_rule_fails():
    with pytest.raises(KitError, match="rules.json has no rule Mn_a"):
        kit.rule({"Mn_b": 0.21}, "Mn_a", "rules.json")


@pytest.mark.parametrize("content, message", [
    (None, "no such rule table"),
    ("", "unreadable rule table"),
    ("[1, 2]", "unreadable rule table"),
    ('{"drc_rules": 4}', "drc_rules is not a table"),
])
def test_bad_rule_table_fails(tmp_path, content, message):
    path = tmp_path / "rules.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(KitError, match=message):
        kit.read_rules(path)
