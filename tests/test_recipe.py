# ----------------------------------------------------------------------------
# test_recipe.py
# Recipe and expression parser
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from irstack import build
from irstack.recipe import expression, recipes
from irstack.recipe.expression import RecipeError

LIBRARY = Path(__file__).resolve().parents[1] / "cells" / "cells.toml"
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
    assert caught.value.key == "pulldown"
    assert caught.value.column == column
    assert words in str(caught.value)
    assert str(caught.value).startswith(f"hv_test_1: pulldown, column {column}: ")


def test_expression_must_be_text():
    with pytest.raises(RecipeError, match="hv_test_1: pulldown: must be a string") as caught:
        parse(["A"])
    assert caught.value.key == "pulldown"


# ----------------------------------------------------------------------------
# Recipe tables
# ----------------------------------------------------------------------------

UNITS = recipes.load(LIBRARY).units
GATE = {"inputs": ["A", "B"], "output": "Y", "pulldown": "A & B"}


def refused(entry, key, *words):
    """The recipe error of one cell, which must name the cell and the key."""
    with pytest.raises(RecipeError) as caught:
        recipes.read({"units": UNITS, "hv_test_1": entry})
    error = caught.value
    assert error.cell == "hv_test_1" and error.key == key
    assert str(error).startswith(f"hv_test_1: {key}")
    for word in words:
        assert word in str(error)
    return error


def gate(**changes):
    entry = dict(GATE, **changes)
    return {key: value for key, value in entry.items() if value is not None}


def test_library_file_loads():
    library = recipes.load(LIBRARY)
    assert {"hv_inv_1", "hv_nand2_1", "hv_nor2_1", "hv_tap", "hv_fill_1"} <= set(library.recipes)
    assert library.recipes["hv_nand2_1"].ports == ["A", "B", "Y", "VDD", "VSS"]
    assert library.recipes["hv_fill_1"].sites == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[units\nwn = 0.3\n")
    with pytest.raises(RecipeError, match="not TOML"):
        recipes.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        recipes.load(tmp_path / "none.toml")


def test_missing_units_fail():
    with pytest.raises(RecipeError, match=r"\[units\]"):
        recipes.read({"hv_inv_1": {"inputs": ["A"], "output": "Y", "pulldown": "A"}})


@pytest.mark.parametrize("key,value", [
    ("wn", None), ("wn", "0.3"), ("wp", True), ("wp", 0), ("l", -0.45), ("wl", 0.3),
])
def test_bad_unit(key, value):
    units = dict(UNITS)
    if value is None:
        del units[key]
    else:
        units[key] = value
    with pytest.raises(RecipeError) as caught:
        recipes.read({"units": units, "hv_test_1": GATE})
    assert caught.value.cell == "units" and caught.value.key == key
    assert str(caught.value).startswith(f"units: {key}: ")


@pytest.mark.parametrize("entry,key,words", [
    ({"inputs": ["A"], "output": "Y"}, "pulldown", "needs output and pulldown"),
    (gate(colour=1), "colour", "not a key of a logic cell"),
    (gate(pulldown="A"), "inputs", "'B' is never read"),
    (gate(inputs=["A", "A"]), "inputs", "'A' is named twice"),
    (gate(arrival=["C"]), "arrival", "must list inputs"),
    (gate(arrival=["A", "A"]), "arrival", "each once"),
    ({"inputs": ["A"], "stages": [{"output": "AN", "pulldown": "A"}, {"output": "X", "pulldown": "AM"}]},
     "pulldown", "no stage writes it"),
    ({"inputs": ["A"], "stages": [{"output": "X", "pulldown": "A"}, {"output": "X", "pulldown": "A"}]},
     "stages", "'X' is named twice"),
    ({"inputs": ["A"], "stages": [{"output": "X", "pulldown": "A"}], "output": "Y"}, "stages", "in each stage"),
    ({"kind": "ring"}, "kind", "'ring'"),
    (gate(pullup="mirror"), "pullup", "self-dual pull-down"),
])
def test_bad_recipe(entry, key, words):
    refused(entry, key, words)


# ----------------------------------------------------------------------------
# Mirror pull-up
# ----------------------------------------------------------------------------

CARRY = "A & B | C & (A | B)"
SUM = "A & B & C | D & (A | B | C)"


@pytest.mark.parametrize("text, dual", [
    ("A", True), (CARRY, True), (SUM, True),
    ("A & B", False), ("A | B", False),
    ("A | B & C", False),          # one vector pair of four is not complementary
])
def test_self_dual(text, dual):
    assert recipes.self_dual(parse(text)) is dual


def test_mirror_stages_of_the_adder_are_accepted():
    library = recipes.read({"units": UNITS, "hv_test_1": {"inputs": ["A", "B", "C"], "stages": [
        {"output": "con", "pulldown": CARRY, "pullup": "mirror"},
        {"output": "X", "pulldown": "con"}]}})
    stages = library.recipes["hv_test_1"].stages
    assert [stage.pullup for stage in stages] == ["mirror", "dual"]


@pytest.mark.parametrize("entry, key, words", [
    (gate(inputs=["A", "B", "C"], pulldown="A | B & C", pullup="mirror"), "pullup", "self-dual"),
    ({"inputs": ["A", "B"], "stages": [{"output": "X", "pulldown": "A & B", "pullup": "mirror"}]},
     "pullup", "stage 'X'"),
    (gate(inputs=["A", "B", "C"], pulldown=CARRY, pullup="mirrored"), "pullup", "'mirrored'"),
    (gate(inputs=["A", "B", "C"], pulldown=CARRY, pullup=1), "pullup", "not 1"),
    ({"inputs": ["A", "B", "C"], "output": "Y", "pullup": "mirror"}, "pulldown", "needs output and pulldown"),
], ids=["just_past", "in_a_stage", "garbled", "not_text", "no_pulldown"])
def test_mirror_refused(entry, key, words):
    refused(entry, key, words)


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------


def test_tie_recipe():
    library = recipes.read({"units": UNITS, "hv_test_1": {"kind": "tie", "output": "L_HI", "level": 1}})
    tie = library.recipes["hv_test_1"]
    assert (tie.kind, tie.inputs, tie.outputs, tie.ports) == ("tie", [], ["L_HI"], ["L_HI", "VDD", "VSS"])
    assert tie.stages == [recipes.Tie("L_HI", 1)]


@pytest.mark.parametrize("entry, key, words", [
    ({"kind": "tie", "output": "L_HI", "level": 2}, "level", "0 or 1"),
    ({"kind": "tie", "output": "L_HI", "level": True}, "level", "0 or 1"),
    ({"kind": "tie", "output": "L_HI"}, "level", "not None"),
    ({"kind": "tie", "level": 1}, "output", "None"),
    ({"kind": "tie", "output": "VDD", "level": 1}, "output", "supply"),
    ({"kind": "tie", "output": "n1", "level": 0}, "output", "internal net"),
    ({"kind": "tie", "output": "L_HI", "level": 1, "inputs": ["A"]}, "inputs", "not a key of a tie cell"),
], ids=["level_2", "level_bool", "no_level", "no_output", "supply", "internal", "inputs"])
def test_bad_tie(entry, key, words):
    refused(entry, key, words)


def test_stages_find_outputs():
    library = recipes.read({"units": UNITS, "hv_buf_2": {"inputs": ["A"], "stages": [
        {"output": "AN", "pulldown": "A"}, {"output": "X", "pulldown": "AN", "drive": 2}]}})
    assert library.recipes["hv_buf_2"].outputs == ["X"]
    assert [stage.drive for stage in library.recipes["hv_buf_2"].stages] == [1, 2]


# ----------------------------------------------------------------------------
# Pin names
# ----------------------------------------------------------------------------

# Every case merges two nets in the netlist or in ngspice, or breaks a writer.
PIN_CASES = [
    (gate(inputs=["n1", "B"], pulldown="n1 & B"), "inputs", "'n1'", "internal net"),
    (gate(inputs=["A", "P2"], pulldown="A & P2"), "inputs", "'P2'", "internal net"),
    (gate(output="n1"), "output", "'n1'", "internal net"),
    (gate(output="p1", pulldown="A | B"), "output", "'p1'", "internal net"),
    (gate(inputs=["VDD", "B"], pulldown="VDD & B"), "inputs", "'VDD'", "supply"),
    (gate(inputs=["A", "vss"], pulldown="A & vss"), "inputs", "'vss'", "supply"),
    (gate(output="Vdd"), "output", "'Vdd'", "supply"),
    (gate(output="gnd"), "output", "'gnd'", "supply"),
    (gate(inputs=["A", "a"], pulldown="A & a"), "inputs", "'A' and 'a'", "only in case"),
    (gate(output="b"), "output", "'B' and 'b'", "only in case"),
    (gate(output="Y Z"), "output", "'Y Z'", "not an identifier"),
    (gate(output=""), "output", "''", "not an identifier"),
    (gate(output=1), "output", "1", "not an identifier"),
    ({"inputs": ["A"], "stages": [{"output": "n2", "pulldown": "A"}, {"output": "X", "pulldown": "n2"}]},
     "stages", "'n2'", "internal net"),
]


@pytest.mark.parametrize("entry,key,pin,words", PIN_CASES)
def test_unsafe_pin_name(entry, key, pin, words):
    refused(entry, key, pin, words)


@pytest.mark.parametrize("name", ["n", "p", "N1A", "np1", "a1", "nA", "VDDA", "vss_1"])
def test_pin_names_near_the_reserved_forms(name):
    recipe = recipes.read({"units": UNITS, "hv_test_1": gate(inputs=[name, "B"], pulldown=f"{name} & B")})
    assert recipe.recipes["hv_test_1"].inputs == [name, "B"]


def test_cell_name_must_be_an_identifier():
    with pytest.raises(RecipeError, match="not an identifier") as caught:
        recipes.read({"units": UNITS, "hv test": GATE})
    assert caught.value.cell == "hv test" and caught.value.key == "cell"


# ----------------------------------------------------------------------------
# Value types
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("entry,key,words", [
    ({"kind": "fill", "sites": 0}, "sites", "0"),
    ({"kind": "fill", "sites": -1}, "sites", "-1"),
    ({"kind": "fill", "sites": 2.7}, "sites", "2.7"),
    ({"kind": "fill", "sites": 2.0}, "sites", "2.0"),
    ({"kind": "fill", "sites": "x"}, "sites", "'x'"),
    ({"kind": "fill", "sites": True}, "sites", "True"),
    ({"kind": "tap", "sites": 2}, "sites", "not a key of a tap cell"),
    ({"kind": "tap", "inputs": ["A"]}, "inputs", "not a key of a tap cell"),
    ({"kind": "fill", "output": "Y"}, "output", "not a key of a fill cell"),
    (gate(sites=2), "sites", "not a key of a logic cell"),
    (gate(arrival=5), "arrival", "5"),
    (gate(arrival="AB"), "arrival", "'AB'"),
    (gate(arrival=[1]), "arrival", "[1]"),
    (gate(drive=True), "drive", "True"),
    (gate(drive=0), "drive", "0"),
    (gate(drive=1.5), "drive", "1.5"),
    (gate(drive="2"), "drive", "'2'"),
    ({"inputs": ["A"], "stages": [{"output": "Y", "pulldown": "A", "drive": True}]}, "drive", "True"),
    (gate(inputs=None), "inputs", "must be a list of pin names"),
    (gate(inputs="AB"), "inputs", "must be a list of pin names"),
    (gate(inputs=[]), "inputs", "must be a list of pin names"),
    (gate(pulldown=5), "pulldown", "must be a string"),
    ({"inputs": ["A"], "stages": "Y = A"}, "stages", "list of tables"),
    ({"inputs": ["A"], "stages": [{"output": "Y", "pulldown": "A", "size": 2}]}, "stages", "a stage needs"),
    ({"kind": 1}, "kind", "1"),
])
def test_bad_value(entry, key, words):
    refused(entry, key, words)


@pytest.mark.parametrize("sites", [1, 2])
def test_fill_sites_just_inside(sites):
    assert recipes.read({"units": UNITS, "hv_test_1": {"kind": "fill", "sites": sites}}).recipes["hv_test_1"].sites == sites


def test_drive_and_arrival_just_inside():
    recipe = recipes.read({"units": UNITS, "hv_test_1": gate(drive=1, arrival=["B", "A"])}).recipes["hv_test_1"]
    assert recipe.stages[0].drive == 1 and recipe.arrival == ["B", "A"]


def test_build_stops_at_a_refused_recipe(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(LIBRARY.read_text() + "\n[hv_tap_2]\nkind  = \"tap\"\nsites = 2\n")
    with pytest.raises(SystemExit) as caught:
        build.main(["--recipes", str(path), "--out", str(tmp_path / "build")])
    assert str(caught.value.code) == "error: hv_tap_2: sites: not a key of a tap cell"
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Transmission-gate stages
# ----------------------------------------------------------------------------

# A latch node written by two transmission gates
LATCH = {"inputs": ["D", "G", "GN"], "stages": [
    {"output": "m", "pass": "D", "on": "G", "off": "GN"},
    {"output": "mb", "pulldown": "m"},
    {"output": "mf", "pulldown": "mb"},
    {"output": "m", "pass": "mf", "on": "GN", "off": "G"},
    {"output": "Q", "pulldown": "mb"},
    {"output": "QN", "pulldown": "mf"},
]}


def latch(number=None, **changes):
    """LATCH with stage `number` changed; a change to None drops the key."""
    entry = {"inputs": list(LATCH["inputs"]), "stages": [dict(stage) for stage in LATCH["stages"]]}
    if number is None:
        entry.update(changes)
        return entry
    stage = entry["stages"][number]
    stage.update(changes)
    entry["stages"][number] = {key: value for key, value in stage.items() if value is not None}
    return entry


def test_latch_node_takes_two_pass_stages():
    recipe = recipes.read({"units": UNITS, "hv_test_1": latch()}).recipes["hv_test_1"]
    assert recipe.outputs == ["Q", "QN"]
    first, last = recipe.stages[0], recipe.stages[3]
    assert (first.output, first.source, first.on, first.off) == ("m", "D", "G", "GN")
    assert (last.output, last.source, last.on, last.off) == ("m", "mf", "GN", "G")
    assert recipe.flop is None


def test_flop_recipe():
    recipe = build.load(LIBRARY).recipes["hv_dfrbp_1"]
    assert recipe.ports == ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"]
    assert recipe.outputs == ["Q", "Q_N"]
    assert recipe.flop == {"clock": "CLK", "data": "D", "clear": "RESET_B", "q": "Q", "qn": "Q_N"}
    assert sum(isinstance(stage, recipes.Pass) for stage in recipe.stages) == 4


@pytest.mark.parametrize("entry,key,words", [
    (latch(0, off=None), "off", "needs output, pass, on and off"),
    (latch(0, on=None, off=None), "on", "needs output, pass, on and off"),
    (latch(0, drive=2), "drive", "not a key of a pass stage"),
    (latch(0, pulldown="D"), "pulldown", "not a key of a pass stage"),
    (latch(0, on="H"), "on", "'H' is not an input of hv_test_1 and no stage writes it"),
    (latch(3, off="gx"), "off", "'gx' is not an input"),
    (latch(0, off="G"), "off", "gates are both 'G'"),
    (latch(0, output="D"), "output", "drives the input 'D'"),
    (latch(0, **{"pass": "m"}), "pass", "drives itself"),
    (latch(0, on="m"), "on", "drives itself"),
    (latch(1, output="m", pulldown="mf"), "stages", "'m' is written by a logic stage and by a pass stage"),
    (latch(0, output="mb"), "stages", "'mb' is written by a logic stage and by a pass stage"),
    (latch(0, on=5), "on", "5 is not an identifier"),
    (latch(0, on="G H"), "on", "'G H' is not an identifier"),
    (latch(0, output="M"), "stages", "'M' and 'm' differ only in case"),
])
def test_bad_pass_stage(entry, key, words):
    refused(entry, key, words)


def test_two_logic_stages_on_one_net_stay_refused():
    entry = latch(1, output="mf", pulldown="m")
    refused(entry, "stages", "'mf' is named twice")


def test_cell_whose_every_net_is_read_has_no_output():
    entry = latch()
    entry["stages"] = entry["stages"][:4]
    refused(entry, "stages", "no output")


# ----------------------------------------------------------------------------
# Flip-flop pins
# ----------------------------------------------------------------------------

PINS = {"clock": "G", "data": "D", "clear": "GN", "q": "Q"}


def flop(**changes):
    table = {key: value for key, value in dict(PINS, **changes).items() if value is not None}
    return latch(flop=table)


def test_flop_without_clear():
    table = recipes.read({"units": UNITS, "hv_test_1": flop(clear=None, qn="QN")})
    assert table.recipes["hv_test_1"].flop == {"clock": "G", "data": "D", "q": "Q", "qn": "QN"}


@pytest.mark.parametrize("entry,key,words", [
    (latch(flop="CLK"), "flop", "must be a table"),
    (latch(flop=["G"]), "flop", "must be a table"),
    (flop(qn="QN", enable="GN"), "flop.enable", "not a key of flop"),
    (flop(), "flop.qn", "missing"),
    (flop(clock=None, qn="QN"), "flop.clock", "missing"),
    (flop(qn="mb"), "flop.qn", "'mb' is not one of the outputs"),
    (flop(clock="mf", qn="QN"), "flop.clock", "'mf' is not one of the inputs"),
    (flop(clock="CLK", qn="QN"), "flop.clock", "'CLK' is not one of the inputs"),
    (flop(q="D", qn="QN"), "flop.q", "'D' is not one of the outputs"),
    (flop(clear="D", qn="QN"), "flop.clear", "'D' is given twice"),
    (flop(qn="Q"), "flop.qn", "'Q' is given twice"),
    (flop(data=1, qn="QN"), "flop.data", "1 is not one of the inputs"),
])
def test_bad_flop_table(entry, key, words):
    refused(entry, key, words)
