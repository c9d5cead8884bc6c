# ----------------------------------------------------------------------------
# rules.py   SG13G2 rule table reader and deck comparison
# ----------------------------------------------------------------------------

import json
import os
import tomllib
from pathlib import Path

RULES_PATH = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.toml"
DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


class Rules:
    """Rule values, template values and layers read from the rule table."""

    def __init__(self, rules, template, layers, path):
        self.rules = rules
        self.template = template
        self.layers = layers
        self.path = path

    def __getitem__(self, name):
        if name not in self.rules:
            raise RuleError(f"{self.path}: rule {name} is not in the rule table")
        return self.rules[name]

    def tpl(self, name):
        if name not in self.template:
            raise RuleError(f"{self.path}: template value {name} is not in the rule table")
        return self.template[name]

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"{self.path}: layer {name} is not in the rule table")
        return self.layers[name]


# ---- reading ----------------------------------------------------------------

def _numbers(table, section, path):
    out = {}
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{path}: [{section}] {name} is not a number: {value!r}")
        if value < 0:
            raise RuleError(f"{path}: [{section}] {name} is negative: {value}")
        out[name] = float(value)
    return out


def load(path=RULES_PATH):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: rule table not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: rule table cannot be read: {error}") from None
    for section in ("rules", "template", "layers"):
        if not isinstance(data.get(section), dict) or not data[section]:
            raise RuleError(f"{path}: section [{section}] is missing or empty")
    rules = _numbers(data["rules"], "rules", path)
    template = _numbers(data["template"], "template", path)
    layers = {}
    for name, value in data["layers"].items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and v >= 0 for v in value)):
            raise RuleError(f"{path}: layer {name} needs [layer, datatype]: {value!r}")
        layers[name] = (value[0], value[1])
    return Rules(rules, template, layers, path)


# ---- deck comparison --------------------------------------------------------

def deck_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's DRC deck cannot be found")
    return Path(root) / "ihp-sg13g2" / DECK_JSON


def load_deck(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: deck defaults not found")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: deck defaults cannot be read: {error}") from None
    if not isinstance(rules, dict):
        raise RuleError(f"{path}: deck defaults cannot be read: drc_rules is not a table")
    return rules


def compare(rules, deck):
    """Differences between the table and the deck, one line per rule."""
    problems = []
    for name, value in sorted(rules.rules.items()):
        key = name.replace(".", "_")
        if key not in deck:
            problems.append(f"rule {name}: the deck has no rule of that name")
            continue
        try:
            expected = float(deck[key])
        except (TypeError, ValueError):
            problems.append(f"rule {name}: the deck value {deck[key]!r} is not a number")
            continue
        if abs(expected - value) > 1e-9:
            problems.append(f"rule {name}: table {value} differs from the deck's {expected}")
    return problems
