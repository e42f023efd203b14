import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ixfold.drcdeck import DeckError, compare, default_drc_dir, read_deck
from ixfold.rules import RULES

REPOSITORY = Path(__file__).resolve().parents[1]
SYNTHETIC_KIT = Path(__file__).parent / "cases" / "drcdeck_kit"
DECK_PATH = Path("libs.tech", "klayout", "tech", "drc")
OVERRIDE_PATH = Path("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
DEFAULT_JSON = Path("rule_decks", "sg13g2_tech_default.json")
MAXIMAL_DECK = Path("rule_decks", "sg13g2_maximal.drc")


# Kit copies

@pytest.fixture(scope="module")
def kit_deck():
    return read_deck()


@pytest.fixture
def kit_copy(tmp_path):
    source = default_drc_dir()
    kit = tmp_path / "kit"
    shutil.copytree(source, kit / DECK_PATH, ignore=shutil.ignore_patterns("images", "docs"))
    (kit / OVERRIDE_PATH).parent.mkdir(parents=True)
    shutil.copy(source / "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json", kit / OVERRIDE_PATH)
    return kit


@pytest.fixture
def synthetic_kit(tmp_path):
    kit = tmp_path / "synthetic"
    shutil.copytree(SYNTHETIC_KIT, kit)
    return kit


def set_rule(path, key, value):
    data = json.loads(path.read_text())
    data["drc_rules"][key] = value
    path.write_text(json.dumps(data, indent=4))


def replace_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Kit deck

def test_table_equals_kit_deck(kit_deck):
    assert compare(RULES, kit_deck) == []


def test_table_has_abutment_and_contact_rules(kit_deck):
    for name in ["Cnt.g1", "Cnt.g2", "pSD.d", "pSD.e", "pSD.f"]:
        assert name in RULES
        assert name in kit_deck


def test_kit_deck_values(kit_deck):
    assert kit_deck["Gat.a"] == pytest.approx(0.13)
    assert kit_deck["Cnt.f"] == pytest.approx(0.11)
    assert kit_deck["Cnt.c.SRAM"] == pytest.approx(0.006)
    assert "Cnt.g" in kit_deck.names
    assert "Cnt.g" not in kit_deck


def test_kit_deck_ignores_json_keys_it_never_reads(kit_deck):
    # The maximal deck checks AFil.b at 0.42, while the unread JSON key AFil_b holds 1.0.
    assert kit_deck["AFil.b"] == pytest.approx(0.42)


# Changed kit copies

def test_changed_default_value(kit_copy):
    set_rule(kit_copy / DECK_PATH / DEFAULT_JSON, "Gat_a", 0.14)
    assert compare(RULES, read_deck(kit_copy / DECK_PATH)) == ["Gat.a: table 0.13, deck 0.14"]


def test_changed_stated_value(kit_copy):
    maximal = kit_copy / DECK_PATH / MAXIMAL_DECK
    replace_text(maximal, "Min. Cont on Activ space to GatPoly = 0.11", "Min. Cont on Activ space to GatPoly = 0.12")
    assert compare(RULES, read_deck(kit_copy / DECK_PATH)) == ["Cnt.f: table 0.11, deck 0.12"]


def test_unread_default_key_is_ignored(kit_copy):
    set_rule(kit_copy / DECK_PATH / DEFAULT_JSON, "Cnt_f", 0.12)
    assert compare(RULES, read_deck(kit_copy / DECK_PATH)) == []


def test_override_of_default_key_is_ignored(kit_copy):
    set_rule(kit_copy / OVERRIDE_PATH, "Gat_a", 0.14)
    assert compare(RULES, read_deck(kit_copy / DECK_PATH)) == []


# Synthetic deck

def test_synthetic_deck(synthetic_kit):
    deck = read_deck(synthetic_kit / DECK_PATH)
    assert deck == {"Syn.a": pytest.approx(0.2), "Syn.c": pytest.approx(0.4), "Syn.m": pytest.approx(0.25)}
    assert deck.names == {"Syn.a", "Syn.c", "Syn.m", "Syn.n"}


def test_override_only_key_is_used(synthetic_kit):
    set_rule(synthetic_kit / OVERRIDE_PATH, "Syn_c", 0.45)
    assert read_deck(synthetic_kit / DECK_PATH)["Syn.c"] == pytest.approx(0.45)


def test_override_of_default_key_is_ignored_synthetic(synthetic_kit):
    set_rule(synthetic_kit / OVERRIDE_PATH, "Syn_a", 0.25)
    assert read_deck(synthetic_kit / DECK_PATH)["Syn.a"] == pytest.approx(0.2)


def test_conflicting_stated_value(synthetic_kit):
    maximal = synthetic_kit / DECK_PATH / MAXIMAL_DECK
    maximal.write_text(maximal.read_text() + 'end.().output("Syn.a", "Min. synthetic width = 0.25")\n')
    with pytest.raises(DeckError, match="Syn.a has conflicting values"):
        read_deck(synthetic_kit / DECK_PATH)


def test_rule_reading_another_key(synthetic_kit):
    replace_text(synthetic_kit / DECK_PATH / "rule_decks/feol/synthetic.drc", "drc_rules['Syn_a']", "drc_rules['Syn_b']")
    with pytest.raises(DeckError, match="rule Syn.a reads Syn_b, not Syn_a"):
        read_deck(synthetic_kit / DECK_PATH)


def test_rule_reading_missing_key(synthetic_kit):
    data = {"drc_rules": {"Syn_a": 0.9}}
    (synthetic_kit / OVERRIDE_PATH).write_text(json.dumps(data))
    with pytest.raises(DeckError, match="rule Syn.c reads Syn_c, which no rule value file holds"):
        read_deck(synthetic_kit / DECK_PATH)


# Comparison

def test_unknown_rule_name(kit_deck):
    assert compare({"Gat.zz": 0.13}, kit_deck) == ["Gat.zz: the deck outputs no rule of this name (table 0.13)"]


def test_rule_without_value(kit_deck):
    assert compare({"Cnt.g": 0.1}, kit_deck) == ["Cnt.g: the deck outputs this rule but has no value for it (table 0.1)"]


@pytest.mark.parametrize("value", [0.13 + 0.005, 0.13 - 0.005])
def test_value_just_past_deck(kit_deck, value):
    assert compare({"Gat.a": value}, kit_deck) == [f"Gat.a: table {value:g}, deck 0.13"]


def test_value_within_tolerance(kit_deck):
    assert compare({"Gat.a": 0.13 + 1e-12}, kit_deck) == []


# Errors

def test_missing_drc_dir(tmp_path):
    with pytest.raises(DeckError, match="does not exist"):
        read_deck(tmp_path / "nokit" / DECK_PATH)


def test_nokit_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeckError, match="does not exist"):
        read_deck()


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        read_deck()


@pytest.mark.parametrize("path", [DECK_PATH / DEFAULT_JSON, OVERRIDE_PATH])
def test_missing_json(synthetic_kit, path):
    (synthetic_kit / path).unlink()
    with pytest.raises(DeckError, match="is missing"):
        read_deck(synthetic_kit / DECK_PATH)


@pytest.mark.parametrize("path", [DECK_PATH / DEFAULT_JSON, OVERRIDE_PATH])
def test_garbled_json(synthetic_kit, path):
    text = (synthetic_kit / path).read_text()
    (synthetic_kit / path).write_text(text[: len(text) // 2])
    with pytest.raises(DeckError, match="is not valid JSON"):
        read_deck(synthetic_kit / DECK_PATH)


def test_default_json_without_rules(synthetic_kit):
    (synthetic_kit / DECK_PATH / DEFAULT_JSON).write_text('{"techParams": {}}')
    with pytest.raises(DeckError, match="has no drc_rules table"):
        read_deck(synthetic_kit / DECK_PATH)


def test_deck_without_outputs(synthetic_kit):
    for path in (synthetic_kit / DECK_PATH).rglob("*.drc"):
        path.write_text("# frozen_string_literal: true\n")
    with pytest.raises(DeckError, match="has no rule outputs"):
        read_deck(synthetic_kit / DECK_PATH)


# Command

def run_command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY))
    return subprocess.run(
        [sys.executable, "-m", "ixfold.drcdeck", *arguments],
        cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_command_equal():
    result = run_command()
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"rule table equals the kit deck: {len(RULES)} rules\n"


def test_command_mismatch(kit_copy):
    set_rule(kit_copy / DECK_PATH / DEFAULT_JSON, "Gat_a", 0.14)
    result = run_command(str(kit_copy / DECK_PATH))
    assert result.returncode == 1
    assert result.stdout == "Gat.a: table 0.13, deck 0.14\n"


def test_command_error(tmp_path):
    result = run_command(str(tmp_path / "nokit"))
    assert result.returncode == 2
    assert "does not exist" in result.stderr
