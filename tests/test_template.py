# ----------------------------------------------------------------------------
# test_template.py
# Template values derived from the kit's rules
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from irstack.layout import template

ROOT = Path(__file__).resolve().parents[1]

RULES_USED = ("NW_c1", "NW_d1", "Gat_a3", "Gat_a4", "Act_b", "Gat_b", "M1_b", "NW_e1", "TGO_a")


LYP = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties><name>Activ.drawing</name><source>7/3@1</source></properties>
 <properties><name>Metal1.pin</name><source>90/12@1</source></properties>
</layer-properties>
"""


def kit_rules(**changes):
    rules = dict(template.load_rules())
    rules.update(changes)
    return rules


def fake_kit(root, lyp=None, rules=None):
    """A KLayout folder holding only the files that are given."""
    tech = root / "tech"
    (tech / "drc" / "rule_decks").mkdir(parents=True)
    (tech / "sg13g2.lyp").write_text(lyp if lyp is not None else LYP)
    if rules is not None:
        (tech / "drc" / "rule_decks" / "sg13g2_tech_default.json").write_text(rules)
    return root


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="KLayout folder"):
        template.load_rules()


def test_import_without_kit_fails():
    environment = dict(os.environ, PDK_ROOT="/nonexistent", KLAYOUT_PATH="/nonexistent", PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-c", "import irstack.layout.template"],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "the kit's KLayout folder was not found" in run.stderr


def test_missing_rule_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("KLAYOUT_PATH", str(fake_kit(tmp_path)))
    with pytest.raises(RuntimeError, match="drc_rules could not be read"):
        template.load_rules()


@pytest.mark.parametrize("text", ["{", '{"rules": {}}', '{"drc_rules": [0.62]}'])
def test_garbled_rule_deck_fails(monkeypatch, tmp_path, text):
    monkeypatch.setenv("KLAYOUT_PATH", str(fake_kit(tmp_path, rules=text)))
    with pytest.raises(RuntimeError, match="drc_rules"):
        template.load_rules()


def test_layer_numbers_from_the_kit():
    layers = template.load_layers()
    assert layers["Activ.drawing"] == (1, 0)
    assert layers["Metal1.text"] == (8, 25)


def test_layer_numbers_follow_the_kit_file(monkeypatch, tmp_path):
    monkeypatch.setenv("KLAYOUT_PATH", str(fake_kit(tmp_path)))
    assert template.load_layers() == {"Activ.drawing": (7, 3), "Metal1.pin": (90, 12)}


@pytest.mark.parametrize("text", ["<layer-properties>", "<layer-properties/>"])
def test_garbled_layer_file_fails(monkeypatch, tmp_path, text):
    monkeypatch.setenv("KLAYOUT_PATH", str(fake_kit(tmp_path, lyp=text)))
    with pytest.raises(RuntimeError, match="layer properties"):
        template.load_layers()


def test_least_width_from_the_kit():
    assert template.least_width("nmosHV", {"nmosHV_minW": "0.35u"}) == 350
    assert template.least_width("nmosHV") == template.nm(float(template.load_pcell_params()["nmosHV_minW"][:-1]))


@pytest.mark.parametrize("text", [None, "", "0.3", "0.3n", "u", "0.3.1u"])
def test_garbled_least_width_fails(text):
    params = {} if text is None else {"pmosHV_minW": text}
    with pytest.raises(ValueError, match="pmosHV_minW"):
        template.least_width("pmosHV", params)


# ----------------------------------------------------------------------------
# Derived values
# ----------------------------------------------------------------------------


def test_module_values_are_the_derived_values():
    derived = template.derive_values(template.load_rules())
    for name, value in derived.items():
        assert getattr(template, name) == value, name


def test_derived_values_follow_their_rules():
    rules = template.load_rules()
    values = template.derive_values(rules)

    def rule(name):
        return template.nm(rules[name])

    assert values["P_BAND"][0] - values["N_BAND"][1] == rule("NW_d1") + rule("NW_c1")
    assert values["NWELL_Y"][0] == values["N_BAND"][1] + rule("NW_d1")
    assert values["GATE_L"] == max(rule("Gat_a3"), rule("Gat_a4"))
    assert values["ACTIV_MARGIN"] == rule("Act_b") // 2
    assert values["POLY_MARGIN"] == rule("Gat_b") // 2
    assert values["METAL1_MARGIN"] == rule("M1_b") // 2
    assert values["TIE_INSET_NWELL"] == rule("NW_e1")
    assert values["TIE_INSET_TGO"] == rule("TGO_a")


def test_design_values_stand_apart_from_the_rules():
    values = template.derive_values(template.load_rules())
    assert values["N_BAND"][0] == template.BAND_INSET
    assert values["P_BAND"] == (template.HEIGHT - template.BAND_INSET - template.P_BAND_HEIGHT,
                                template.HEIGHT - template.BAND_INSET)
    assert values["NWELL_Y"][1] == template.HEIGHT + template.NWELL_OVERHANG
    assert values["PSD_Y"] == (values["NWELL_Y"][0], template.HEIGHT)
    assert template.HEIGHT == template.TRACKS * template.TRACK_Y
    assert (template.TRACK_X_OFFSET, template.TRACK_Y_OFFSET) == (template.TRACK_X // 2, template.TRACK_Y // 2)


def moved(changes):
    """Derived values that differ once `changes` are made to the kit's rules, as name: (before, after)."""
    before = template.derive_values(template.load_rules())
    after = template.derive_values(kit_rules(**changes))
    return {name: (before[name], after[name]) for name in before if before[name] != after[name]}


def test_wider_nw_c1_moves_the_nmos_band_and_the_nwell_bottom():
    rules = template.load_rules()
    assert moved({"NW_c1": rules["NW_c1"] + 0.01}) == {
        "N_BAND": ((420, 1120), (420, 1110)),
        "NWELL_Y": ((1740, 5280), (1730, 5280)),
        "PSD_Y": ((1740, 5040), (1730, 5040)),
    }


def test_wider_nw_d1_moves_the_nmos_band_only():
    rules = template.load_rules()
    assert moved({"NW_d1": rules["NW_d1"] + 0.01}) == {"N_BAND": ((420, 1120), (420, 1110))}


@pytest.mark.parametrize("nmos, pmos, length", [(0.45, 0.40, 450), (0.40, 0.45, 450), (0.46, 0.47, 470),
                                                (0.47, 0.46, 470)])
def test_gate_length_is_the_greater_rule(nmos, pmos, length):
    assert template.derive_values(kit_rules(Gat_a3=nmos, Gat_a4=pmos))["GATE_L"] == length


@pytest.mark.parametrize("name, value", [("Act_b", "ACTIV_MARGIN"), ("Gat_b", "POLY_MARGIN"),
                                         ("M1_b", "METAL1_MARGIN")])
def test_side_margin_is_half_the_spacing(name, value):
    assert template.derive_values(kit_rules(**{name: 0.24}))[value] == 120
    assert template.derive_values(kit_rules(**{name: 0.241}))[value] == 121


@pytest.mark.parametrize("name, value", [("NW_e1", "TIE_INSET_NWELL"), ("TGO_a", "TIE_INSET_TGO")])
def test_tie_inset_is_its_rule(name, value):
    assert moved({name: 0.75}) == {value: (template.derive_values(template.load_rules())[value], 750)}


@pytest.mark.parametrize("name", RULES_USED)
def test_missing_rule_fails_with_its_name(name):
    rules = kit_rules()
    del rules[name]
    with pytest.raises(ValueError, match=f"no readable {name} "):
        template.derive_values(rules)


@pytest.mark.parametrize("value", ["0.62", None, True, -0.62, float("nan"), [0.62]])
def test_garbled_rule_fails_with_its_name(value):
    with pytest.raises(ValueError, match="no readable NW_c1 "):
        template.derive_values(kit_rules(NW_c1=value))
