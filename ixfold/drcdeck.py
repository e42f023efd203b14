"""Rule values of the kit's KLayout DRC deck, and their comparison with our rule table."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

DECK_SUBDIR = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
DEFAULT_JSON = Path("rule_decks", "sg13g2_tech_default.json")
OVERRIDE_JSON = Path("..", "..", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
MAXIMAL_DECK = "sg13g2_maximal.drc"
TOLERANCE = 1e-9

STRING = r"""(?:"(?:\\.|[^"\\])*"|'(?:\\.|[^'\\])*')"""
OUTPUT_CALL = re.compile(r"\.output\(\s*(?P<name>" + STRING + r")(?:\s*,\s*(?P<message>" + STRING + r"))?", re.S)
RULE_READ = re.compile(r"""drc_rules\[\s*['"]([^'"]+)['"]\s*\]""")
STATED_VALUE = re.compile(r"=\s*(-?\d+(?:\.\d*)?)\s*$")


class DeckError(Exception):
    pass


class Deck(dict):
    """Rule values, with the names of all rules that the deck outputs in `names`."""

    def __init__(self, values, names):
        super().__init__(values)
        self.names = frozenset(names)


def default_drc_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set, so the kit DRC deck cannot be found")
    return Path(pdk_root) / DECK_SUBDIR


def load_rules(path, required):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DeckError(f"rule value file {path} is missing") from None
    except OSError as error:
        raise DeckError(f"rule value file {path} cannot be read: {error.strerror}") from None

    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DeckError(f"rule value file {path} is not valid JSON: {error}") from None

    if not isinstance(data, dict):
        raise DeckError(f"rule value file {path} does not hold a JSON object")
    rules = data.get("drc_rules")
    if rules is None and not required:
        return {}
    if not isinstance(rules, dict) or not rules:
        raise DeckError(f"rule value file {path} has no drc_rules table")
    return rules


def number(value):
    # The kit marks some rules with a text such as "No value"; those have no value.
    if isinstance(value, bool):
        return None
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        try:
            return float(value)
        except ValueError:
            return None
    return None


def ruby_string(literal):
    return re.sub(r"\\(.)", r"\1", literal[1:-1])


def without_comment_lines(text):
    # Blank out whole-line comments only, because '#' also starts Ruby interpolation.
    return "".join("\n" if line.lstrip().startswith("#") else line for line in text.splitlines(keepends=True))


def scan_deck(drc_dir):
    """Literal rule outputs of every .drc file, with the keys read before each one."""
    outputs = []
    for path in sorted(drc_dir.rglob("*.drc")):
        text = without_comment_lines(path.read_text(encoding="utf-8", errors="replace"))
        block_start = 0
        for match in OUTPUT_CALL.finditer(text):
            name = ruby_string(match.group("name"))
            message = match.group("message")
            keys = RULE_READ.findall(text, block_start, match.start())
            block_start = match.end()
            if "#{" in name:
                continue
            outputs.append({
                "name": name,
                "file": path.relative_to(drc_dir).as_posix(),
                "maximal": path.name == MAXIMAL_DECK,
                "message": ruby_string(message) if message else "",
                "keys": keys,
            })
    return outputs


def read_deck(drc_dir=None):
    """Rule name -> value in um, as the kit deck evaluates it."""
    drc_dir = Path(drc_dir) if drc_dir is not None else default_drc_dir()
    if not drc_dir.is_dir():
        raise DeckError(f"DRC deck directory {drc_dir} does not exist")

    # The deck merges the override into the defaults with Ruby Hash#merge, so the default value wins.
    override = load_rules(drc_dir / OVERRIDE_JSON, required=False)
    default = load_rules(drc_dir / DEFAULT_JSON, required=True)
    merged = {**override, **default}
    by_lower = {key.lower(): key for key in merged}

    outputs = scan_deck(drc_dir)
    if not outputs:
        raise DeckError(f"DRC deck directory {drc_dir} has no rule outputs")

    # Values per rule and source
    json_values = {}
    stated_values = {}
    names = []
    for output in outputs:
        name = output["name"]
        if name not in names:
            names.append(name)

        if output["maximal"]:
            found = STATED_VALUE.search(output["message"])
            if found:
                stated_values.setdefault(name, set()).add(float(found.group(1)))
            continue

        # The deck reads a rule's value as drc_rules['X_y'] for rule X.y, with the case not always kept.
        expected = name.replace(".", "_")
        keys = [key for key in output["keys"] if key.lower() == expected.lower()]
        if output["keys"] and not keys:
            raise DeckError(f"{output['file']}: rule {name} reads {', '.join(output['keys'])}, not {expected}")
        for key in keys:
            if key.lower() not in by_lower:
                raise DeckError(f"{output['file']}: rule {name} reads {key}, which no rule value file holds")
            value = number(merged[by_lower[key.lower()]])
            if value is not None:
                json_values.setdefault(name, set()).add(value)

    # One value per rule
    deck = {}
    for name in names:
        values = json_values.get(name, set()) | stated_values.get(name, set())
        if not values:
            continue
        if max(values) - min(values) > TOLERANCE:
            listed = ", ".join(f"{value:g}" for value in sorted(values))
            raise DeckError(f"rule {name} has conflicting values in the deck: {listed}")
        deck[name] = min(values)
    return Deck(deck, names)


def compare(rules, deck):
    """Readable lines for each rule of ours that the deck does not match."""
    names = getattr(deck, "names", deck.keys())
    mismatches = []
    for name, value in rules.items():
        if name not in names:
            mismatches.append(f"{name}: the deck outputs no rule of this name (table {value:g})")
        elif name not in deck:
            mismatches.append(f"{name}: the deck outputs this rule but has no value for it (table {value:g})")
        elif not math.isclose(value, deck[name], rel_tol=0.0, abs_tol=TOLERANCE):
            mismatches.append(f"{name}: table {value:g}, deck {deck[name]:g}")
    return mismatches


def main(argv=None):
    from ixfold.rules import RULES

    parser = argparse.ArgumentParser(description="Compare the rule table with the kit DRC deck.")
    parser.add_argument("drc_dir", nargs="?", help="deck directory (default: the kit deck under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        deck = read_deck(arguments.drc_dir)
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    mismatches = compare(RULES, deck)
    for line in mismatches:
        print(line)
    if mismatches:
        return 1
    print(f"rule table equals the kit deck: {len(RULES)} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
