"""Layer and rule map against the kit"""

import json
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import sg13g2  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
RULES_JSON = os.path.join(KIT, "drc", "rule_decks", "sg13g2_tech_default.json")
LAYERS_DRC = os.path.join(KIT, "drc", "rule_decks", "layers_def.drc")
MAXIMAL_DRC = os.path.join(KIT, "drc", "rule_decks", "sg13g2_maximal.drc")

SUFFIX = {"wide_width": "_w", "huge_width": "_w", "wide_run": "_cr", "huge_run": "_cr"}


def kit_key(rule, key):
    """JSON key of a rule name, as the kit's deck spells it (M2.e is Mn_e, V2.c is Vn_c)"""
    name = rule.replace(".", "_")
    name = re.sub(r"^M[2-5]_", "Mn_", name)
    name = re.sub(r"^V[2-4]_", "Vn_", name)
    return name + SUFFIX.get(key, "")


def every_rule():
    for layer, table in sg13g2._RULES.items():
        for key, (value, rule) in table.items():
            yield f"{layer}.{key}", rule, key, value
    for (outer, inner), table in sg13g2._PAIR_RULES.items():
        for key, (value, rule) in table.items():
            yield f"{outer}/{inner}.{key}", rule, key, value


@pytest.fixture(scope="module")
def kit_rules():
    with open(RULES_JSON) as handle:
        rules = {name: float(value) for name, value in json.load(handle)["drc_rules"].items()
                 if isinstance(value, (int, float))}
    # rules that the table leaves out are read from the deck's own rule text
    with open(MAXIMAL_DRC) as handle:
        for rule, value in re.findall(r'output\("([A-Za-z0-9.]+)", "[^"]*= ([0-9.]+)"\)', handle.read()):
            rules.setdefault(rule.replace(".", "_"), float(value))
    return rules


@pytest.mark.parametrize("where, rule, key, value", list(every_rule()), ids=lambda item: str(item))
def test_rule_value_matches_kit(kit_rules, where, rule, key, value):
    names = [kit_key(rule, key), rule.replace(".", "_") + SUFFIX.get(key, "")]
    found = [name for name in names if name in kit_rules]
    assert found, f"{where}: {rule} is not in the kit's deck"
    assert kit_rules[found[0]] == pytest.approx(value), f"{where}: {rule} is {kit_rules[found[0]]} in the kit"


def test_drawn_layers_match_kit_deck():
    with open(LAYERS_DRC) as handle:
        text = handle.read()
    for name, generic in (("activ_drw", "active"), ("gatpoly_drw", "poly"), ("cont_drw", "contact"),
                          ("metal1_drw", "met1"), ("metal2_drw", "met2"), ("metal3_drw", "met3"),
                          ("via1_drw", "via1"), ("via2_drw", "via2"), ("nwell_drw", "nwell"),
                          ("psd_drw", "psd")):
        layer, datatype = sg13g2.pdk.get_glayer(generic)
        assert re.search(rf"^{name} = get_polygons\({layer}, {datatype}\)", text, re.MULTILINE), \
            f"{name} is not {layer}/{datatype} in the kit's deck"


def test_unknown_names_fail():
    with pytest.raises(KeyError):
        sg13g2.pdk.get_glayer("met9")
    with pytest.raises(KeyError):
        sg13g2.pdk.get_grule("met9")
    with pytest.raises(KeyError):
        sg13g2.pdk.get_grule("met1", "met9")


def test_lookup_by_generic_name():
    assert sg13g2.pdk.get_grule("met2")["min_width"] == 0.20
    assert sg13g2.pdk.get_grule("met1", "via1")["min_enclosure"] == 0.01
    assert sg13g2.pdk.get_glayer("met1") == (8, 0)
