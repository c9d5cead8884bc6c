# ----------------------------------------------------------------------------
# test_rules.py   rule table against the kit's DRC deck
# ----------------------------------------------------------------------------

import pytest

from rosum import rules
from rosum.rules import RuleError

TABLE = rules.RULES_PATH.read_text()


@pytest.fixture(scope="module")
def deck():
    return rules.load_deck(rules.deck_path())


def edited(tmp_path, old, new):
    assert TABLE.count(old) == 1, f"{old!r} is not once in {rules.RULES_PATH}"
    path = tmp_path / "rules.toml"
    path.write_text(TABLE.replace(old, new))
    return path


def reported(problems, name):
    return any(line.startswith(f"rule {name}:") for line in problems)


# ---- table against deck -----------------------------------------------------

def test_table_equals_deck(deck):
    problems = rules.compare(rules.load(), deck)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("value", ["0.185", "0.175"])
def test_value_off_deck(tmp_path, deck, value):
    table = rules.load(edited(tmp_path, '"Gat.b"  = 0.18 ', f'"Gat.b"  = {value} '))
    problems = rules.compare(table, deck)
    assert reported(problems, "Gat.b"), f"Gat.b = {value} not reported: {problems}"
    assert len(problems) == 1, f"Gat.b = {value} gives other problems: {problems}"


def test_rule_not_in_deck(tmp_path, deck):
    table = rules.load(edited(tmp_path, "[rules]\n", '[rules]\n"Gat.zz" = 0.1\n'))
    problems = rules.compare(table, deck)
    assert reported(problems, "Gat.zz"), f"Gat.zz not reported: {problems}"


# ---- broken tables ----------------------------------------------------------

def test_missing_table(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError, match="absent.toml"):
        rules.load(path)


def test_garbled_table(tmp_path):
    path = edited(tmp_path, "[template]\n", "[template\n")
    with pytest.raises(RuleError, match=r"rules\.toml.*cannot be read"):
        rules.load(path)


def test_missing_rules_section(tmp_path):
    path = edited(tmp_path, "[rules]\n", "[rulez]\n")
    with pytest.raises(RuleError, match=r"section \[rules\]"):
        rules.load(path)


def test_rule_not_a_number(tmp_path):
    path = edited(tmp_path, '"Gat.b"  = 0.18 ', '"Gat.b"  = "0.18" ')
    with pytest.raises(RuleError, match=r"\[rules\] Gat\.b is not a number"):
        rules.load(path)


def test_table_not_utf8(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe[rules]\n")
    with pytest.raises(RuleError, match="binary.toml"):
        rules.load(path)


# ---- broken deck ------------------------------------------------------------

def test_missing_deck(tmp_path):
    with pytest.raises(RuleError, match="absent.json"):
        rules.load_deck(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ['{"drc_rules": {"Gat_a": 0.13', '{"rules": {}}', "[1, 2]"])
def test_garbled_deck(tmp_path, text):
    path = tmp_path / "deck.json"
    path.write_text(text)
    with pytest.raises(RuleError, match="deck.json"):
        rules.load_deck(path)


def test_deck_rules_not_a_table(tmp_path):
    path = tmp_path / "deck.json"
    path.write_text('{"drc_rules": [1]}')
    with pytest.raises(RuleError, match="drc_rules is not a table"):
        rules.load_deck(path)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rules.deck_path()


def test_wrong_kit(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        rules.load_deck(rules.deck_path(tmp_path / "nokit"))
