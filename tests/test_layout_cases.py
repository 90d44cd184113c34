# ----------------------------------------------------------------------------
# test_layout_cases.py
# Layouts of the case set of single-stage gates
# ----------------------------------------------------------------------------

import json
import re
import tomllib
from pathlib import Path

import pytest

from irstack.layout import draw, route, template

ROOT = Path(__file__).resolve().parents[1]
CASE_FILE = ROOT / "tests" / "cases" / "expressions.toml"

with open(CASE_FILE, "rb") as handle:
    CASES = tomllib.load(handle)


@pytest.fixture(scope="module")
def plans(case_build):
    return case_build


def load(plans, name):
    return json.loads((plans / "plan" / f"{name}.json").read_text())


@pytest.mark.parametrize("name", list(CASES))
def test_every_case_draws(plans, name):
    layout = draw.build(load(plans, name))
    assert layout.top_cell().name == name


@pytest.mark.parametrize("name", list(CASES))
def test_every_pin_keeps_two_free_landings(plans, name):
    plan = load(plans, name)
    _, wiring, _, pins = route.wire_plan(plan, template.load_rules())
    for pin in pins:
        assert len(wiring.router.free_landings(pin)) >= 2, pin
    assert wiring.jumpers() <= 1


@pytest.mark.parametrize("name", [name for name in CASES if re.fullmatch(r"hv_a\d+oi_1", name)])
def test_and_or_invert_cases_wire_on_metal1(plans, name):
    _, note = draw.draw_cell(load(plans, name))
    assert note.startswith(f"{name}: wired on Metal1, 0 Metal2 jumpers"), note


def test_jumper_is_stated_in_the_log_line(plans):
    _, note = draw.draw_cell(load(plans, "hv_o221ai_1"))
    assert note.startswith("hv_o221ai_1: wired on Metal1 and Metal2, 1 Metal2 jumper"), note
