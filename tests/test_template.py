# ----------------------------------------------------------------------------
# test_template.py
# Template values against the kit's rules
# ----------------------------------------------------------------------------

import pytest

from irstack.layout import template


def test_template_meets_the_rules():
    assert template.template_faults() == []


def test_nwell_just_short_of_nw_c1(monkeypatch):
    rules = template.load_rules()
    monkeypatch.setattr(template, "NWELL_Y", (template.NWELL_Y[0], template.P_BAND[1] + 615))
    faults = template.template_faults(rules)
    assert len(faults) == 1 and faults[0].startswith("NWell above PMOS band")


def test_nwell_exactly_at_nw_c1(monkeypatch):
    monkeypatch.setattr(template, "NWELL_Y", (template.NWELL_Y[0], template.P_BAND[1] + 620))
    assert template.template_faults() == []


def test_band_gap_just_short(monkeypatch):
    bottom = template.N_BAND[1] + 1235
    monkeypatch.setattr(template, "P_BAND", (bottom, template.P_BAND[1]))
    monkeypatch.setattr(template, "NWELL_Y", (template.N_BAND[1] + 620, template.NWELL_Y[1]))
    monkeypatch.setattr(template, "PSD_Y", (template.N_BAND[1] + 620, template.PSD_Y[1]))
    assert any(fault.startswith("band gap") for fault in template.template_faults())


def test_rules_without_a_value_fail():
    rules = dict(template.load_rules())
    del rules["NW_c1"]
    with pytest.raises(KeyError):
        template.template_faults(rules)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="KLayout folder"):
        template.load_rules()


def test_layer_numbers_from_the_kit():
    layers = template.load_layers()
    assert layers["Activ.drawing"] == (1, 0)
    assert layers["Metal1.text"] == (8, 25)
