# ----------------------------------------------------------------------------
# test_recipe.py
# Recipe and expression parser
# ----------------------------------------------------------------------------

import pytest

from irstack.recipe import expression, recipes
from irstack.recipe.expression import RecipeError

PINS = ["A", "B", "C", "D"]


def parse(text, pins=PINS, output="Y"):
    return expression.parse("hv_test_1", text, pins, output)


# ----------------------------------------------------------------------------
# Good expressions
# ----------------------------------------------------------------------------


def test_series_binds_tighter():
    assert parse("D | A & (B | C)") == {"op": "|", "args": ["D", {"op": "&", "args": ["A", {"op": "|", "args": ["B", "C"]}]}]}


def test_same_operator_is_merged_in_order():
    assert parse("A & (B & C)") == {"op": "&", "args": ["A", "B", "C"]}


def test_text_round_trip():
    for text in ["A", "A & B", "A | B", "D | A & (B | C)", "(A | B) & (C | D)"]:
        assert expression.text_of(parse(text)) == text


# ----------------------------------------------------------------------------
# Bad expressions: each names the cell and the column
# ----------------------------------------------------------------------------

BAD = [
    ("", 1, "empty"),
    ("   ", 1, "empty"),
    ("A & & B", 5, "expected an input"),
    ("A ^ B", 3, "unexpected character '^'"),
    ("!A", 1, "inverter stage"),
    ("A B", 3, "expected '&', '|' or the end"),
    ("A &", 4, "ends where an input"),
    ("A & E", 5, "'E' is not an input"),
    ("A | Y", 5, "drives itself"),
    ("(A & B", 1, "never closed"),
    ("A & (B | (C)", 5, "never closed"),
    ("A & B)", 6, "no matching '('"),
    ("()", 2, "empty parentheses"),
    ("(A B)", 4, "expected ')'"),
]


@pytest.mark.parametrize("text,column,words", BAD)
def test_bad_expression(text, column, words):
    with pytest.raises(RecipeError) as caught:
        parse(text)
    assert caught.value.cell == "hv_test_1"
    assert caught.value.column == column
    assert words in str(caught.value)
    assert str(caught.value).startswith(f"hv_test_1: column {column}:")


def test_expression_must_be_text():
    with pytest.raises(RecipeError):
        parse(["A"])


# ----------------------------------------------------------------------------
# Recipe tables
# ----------------------------------------------------------------------------

UNITS = {"wn": 0.3, "wp": 0.78, "l": 0.45}


def test_library_file_loads():
    library = recipes.load("cells/cells.toml")
    assert {"hv_inv_1", "hv_nand2_1", "hv_nor2_1", "hv_tap", "hv_fill_1"} <= set(library.recipes)
    assert library.recipes["hv_nand2_1"].ports == ["A", "B", "Y", "VDD", "VSS"]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[units\nwn = 0.3\n")
    with pytest.raises(RecipeError):
        recipes.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        recipes.load(tmp_path / "none.toml")


def test_missing_units_fail():
    with pytest.raises(RecipeError, match=r"\[units\]"):
        recipes.read({"hv_inv_1": {"inputs": ["A"], "output": "Y", "pulldown": "A"}})


@pytest.mark.parametrize("entry,words", [
    ({"inputs": ["A"], "output": "Y"}, "needs output and pulldown"),
    ({"inputs": ["A"], "output": "Y", "pulldown": "A", "colour": 1}, "unknown key"),
    ({"inputs": ["A", "B"], "output": "Y", "pulldown": "A"}, "never read"),
    ({"inputs": ["A", "A"], "output": "Y", "pulldown": "A"}, "listed twice"),
    ({"inputs": ["A"], "output": "Y", "pulldown": "A", "arrival": ["B"]}, "arrival"),
    ({"inputs": ["A"], "stages": [{"output": "n0", "pulldown": "A"}, {"output": "X", "pulldown": "n1"}]}, "no stage writes it"),
    ({"kind": "ring"}, "kind"),
])
def test_bad_recipe(entry, words):
    with pytest.raises(RecipeError, match=words):
        recipes.read({"units": UNITS, "hv_test_1": entry})


def test_stages_find_outputs():
    library = recipes.read({"units": UNITS, "hv_buf_2": {"inputs": ["A"], "stages": [
        {"output": "n0", "pulldown": "A"}, {"output": "X", "pulldown": "n0", "drive": 2}]}})
    assert library.recipes["hv_buf_2"].outputs == ["X"]
