# ----------------------------------------------------------------------------
# test_liberty.py
# Liberty writer on a small made-up characterisation
# ----------------------------------------------------------------------------

import math

import numpy
import pytest
from liberty.parser import parse_liberty

from irstack.views import liberty
from irstack.views.liberty import LibertyError

SLEWS = [0.03, 0.1, 0.3, 0.8, 2.0]
LOADS = [0.001, 0.005, 0.015, 0.04, 0.1]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def table(base):
    return [[round(base + 0.1 * i + 0.01 * j, 6) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def arc(pin, when, base):
    entry = {"pin": pin, "output": "Y", "sense": "negative_unate", "when": when, "states": []}
    for offset, name in enumerate(TABLES):
        entry[name] = table(base + offset)
    return entry


def result():
    """hv_o21ai_1 (Y = !((A1|A2)&B1)) with B1 split in two, a tap and a filler."""
    logic = {
        "kind": "logic",
        "area": 12.096,
        "inputs": {
            "A1": {"capacitance": 0.0031, "rise_capacitance": 0.003, "fall_capacitance": 0.0032},
            "A2": {"capacitance": 0.0033, "rise_capacitance": 0.0032, "fall_capacitance": 0.0034},
            "B1": {"capacitance": 0.0041, "rise_capacitance": 0.004, "fall_capacitance": 0.0042},
        },
        "outputs": {"Y": {"function": "!((A1|A2)&B1)", "max_capacitance": 0.1}},
        "arcs": [arc("A1", None, 1.0), arc("A2", None, 2.0), arc("B1", "(!A1&A2)|(A1&!A2)", 3.0),
                 arc("B1", "A1&A2", 4.0)],
        "leakage": [{"when": "!A1&!A2&!B1", "power": 1.5}, {"when": "A1&A2&B1", "power": 0.25}],
        "cell_leakage_power": 1.5,
        "mean_leakage_power": 0.875,
        "slews": list(SLEWS),
        "loads": list(LOADS),
    }
    return {
        "library": "irstack_hv_typ_3p30V_25C",
        "corner": {"name": "typ_3p30V_25C", "process": "tt", "vdd": 3.3, "temp": 25.0},
        "cells": {"hv_o21ai_1": logic, "hv_tap": {"kind": "tap", "area": 9.6768},
                  "hv_fill_1": {"kind": "fill", "area": 2.4192}},
    }


def plain(value):
    return str(value).strip('"')


def cell_of(parsed, name):
    return next(cell for cell in parsed.get_groups("cell") if cell.args == [name])


# ----------------------------------------------------------------------------
# Written values
# ----------------------------------------------------------------------------


def test_library_header():
    parsed = parse_liberty(liberty.liberty_text(result()))
    assert parsed.args == ["irstack_hv_typ_3p30V_25C"]
    assert parsed["nom_voltage"] == 3.3
    assert parsed["nom_temperature"] == 25
    assert parsed["default_max_transition"] == 2
    assert [cell.args[0] for cell in parsed.get_groups("cell")] == ["hv_o21ai_1", "hv_tap", "hv_fill_1"]


def test_logic_cell_values():
    parsed = parse_liberty(liberty.liberty_text(result()))
    cell = cell_of(parsed, "hv_o21ai_1")
    assert cell["area"] == pytest.approx(12.096, rel=1e-6, abs=0)
    assert cell["cell_leakage_power"] == 1.5
    assert [(group["value"], plain(group["when"])) for group in cell.get_groups("leakage_power")] == \
        [(1.5, "!A1&!A2&!B1"), (0.25, "A1&A2&B1")]

    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert pins["B1"]["capacitance"] == 0.0041
    assert pins["B1"]["rise_capacitance"] == 0.004
    assert pins["B1"]["fall_capacitance"] == 0.0042
    assert plain(pins["Y"]["direction"]) == "output"
    assert plain(pins["Y"]["function"]) == "!((A1|A2)&B1)"
    assert pins["Y"]["max_capacitance"] == 0.1


def test_arcs_and_tables():
    given = result()["cells"]["hv_o21ai_1"]["arcs"]
    output = next(pin for pin in cell_of(parse_liberty(liberty.liberty_text(result())), "hv_o21ai_1")
                  .get_groups("pin") if pin.args == ["Y"])
    timings = output.get_groups("timing")
    powers = output.get_groups("internal_power")
    assert [(plain(group["related_pin"]), plain(group.get("when", ""))) for group in timings] == \
        [("A1", ""), ("A2", ""), ("B1", "(!A1&A2)|(A1&!A2)"), ("B1", "A1&A2")]
    assert plain(timings[3]["sdf_cond"]) == "A1&A2"
    assert {plain(group["timing_sense"]) for group in timings} == {"negative_unate"}

    for arc, timing, power in zip(given, timings, powers):
        for name in TABLES[:4]:
            found = timing.get_groups(name)[0]
            assert list(found.get_array("index_1")[0]) == SLEWS
            assert list(found.get_array("index_2")[0]) == LOADS
            assert numpy.array_equal(found.get_array("values"), numpy.array(arc[name]))
        for name in TABLES[4:]:
            assert numpy.array_equal(power.get_groups(name)[0].get_array("values"), numpy.array(arc[name]))


def test_tap_and_fill():
    parsed = parse_liberty(liberty.liberty_text(result()))
    tap, fill = cell_of(parsed, "hv_tap"), cell_of(parsed, "hv_fill_1")
    assert tap["area"] == pytest.approx(9.6768, rel=1e-6, abs=0)
    assert plain(tap["dont_use"]) == "true"
    assert tap.get("is_filler_cell") is None
    assert plain(fill["is_filler_cell"]) == "true"
    assert not fill.get_groups("pin")


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------


def logic_cell(found):
    return found["cells"]["hv_o21ai_1"]


def drop_top(key):
    return lambda found: found.pop(key)


def drop_cell(key):
    return lambda found: logic_cell(found).pop(key)


def set_entry(path, value):
    """Set logic_cell[path[0]][path[1]]... to value."""
    def change(found):
        target = logic_cell(found)
        for step in path[:-1]:
            target = target[step]
        target[path[-1]] = value
    return change


FAULTS = {
    "no_cells": (lambda found: found["cells"].clear(), "holds no cell"),
    "no_logic_cell": (lambda found: found["cells"].pop("hv_o21ai_1"), "no logic cell"),
    "no_corner": (drop_top("corner"), "has no corner"),
    "no_arcs": (drop_cell("arcs"), "no arcs"),
    "no_slews": (drop_cell("slews"), "no slews"),
    "no_area": (set_entry(["area"], 0.0), "no area"),
    "nan_in_table": (set_entry(["arcs", 1, "cell_fall", 2, 3], math.nan), "cell_fall: nan is not a finite"),
    "inf_in_table": (set_entry(["arcs", 0, "rise_power", 0, 0], math.inf), "rise_power: inf is not a finite"),
    "short_table": (set_entry(["arcs", 2, "cell_rise"], table(1.0)[:4]), "needs 5 rows"),
    "short_row": (set_entry(["arcs", 3, "fall_transition", 4], [0.1, 0.2, 0.3, 0.4]), "needs 5 values a row"),
    "no_table": (lambda found: logic_cell(found)["arcs"][0].pop("fall_power"), "needs 5 rows"),
    "zero_leakage": (set_entry(["leakage", 1, "power"], 0.0), "leakage at A1&A2&B1 is not positive"),
    "negative_leakage": (set_entry(["leakage", 0, "power"], -0.25), "is not positive"),
    "nan_leakage": (set_entry(["leakage", 0, "power"], math.nan), "not a finite number"),
    "no_leakage": (set_entry(["leakage"], []), "no leakage vector"),
    "zero_capacitance": (set_entry(["inputs", "A2", "rise_capacitance"], 0.0), "A2 has no positive rise_cap"),
    "negative_capacitance": (set_entry(["inputs", "B1", "capacitance"], -0.004), "B1 has no positive capacitance"),
    "output_without_arc": (set_entry(["outputs", "Z"], {"function": "A1", "max_capacitance": 0.1}),
                           "output Z has no arc"),
    "bad_sense": (set_entry(["arcs", 0, "sense"], "negative"), "sense 'negative'"),
    "unknown_kind": (lambda found: found["cells"]["hv_tap"].update(kind="well_tap"), "unknown kind 'well_tap'"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_check_refuses(name):
    change, message = FAULTS[name]
    found = result()
    change(found)
    with pytest.raises(LibertyError, match=message):
        liberty.liberty_text(found)


def test_check_passes_made_up_result():
    liberty.check(result())


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("value", [True, False, math.nan, math.inf, -math.inf, "1.0", None])
def test_number_refuses(value):
    with pytest.raises(LibertyError, match="not a finite number"):
        liberty.number(value)


def test_number_text():
    assert liberty.number(-0.0) == "0"
    assert liberty.number(-1e-9) == "-1e-09"
    assert liberty.number(0.123456789) == "0.123457"
    assert liberty.number(3) == "3"
    assert liberty.numbers([0.03, 2.0]) == "0.03, 2"
