# ----------------------------------------------------------------------------
# test_liberty.py
# Liberty writer on a small made-up characterisation
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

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


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

FLOP = Path(__file__).resolve().parent / "cases" / "flop_result_typ.json"


def flop_result():
    return json.loads(FLOP.read_text())


def flop_cell(found):
    return found["cells"]["hv_dfrbp_1"]


def timing_of(pin, related, timing_type):
    groups = [group for group in pin.get_groups("timing")
              if plain(group["related_pin"]) == related and plain(group["timing_type"]) == timing_type]
    assert len(groups) == 1, (pin.args, related, timing_type)
    return groups[0]


def test_flop_state_and_clock_pin():
    parsed = parse_liberty(liberty.liberty_text(flop_result()))
    cell = cell_of(parsed, "hv_dfrbp_1")
    [state] = cell.get_groups("ff")
    assert state.args == ["IQ", "IQN"]
    assert (plain(state["next_state"]), plain(state["clocked_on"]), plain(state["clear"])) == ("D", "CLK", "!RESET_B")
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    assert plain(pins["CLK"]["clock"]) == "true"
    assert pins["D"].get("clock") is None and pins["RESET_B"].get("clock") is None
    assert plain(pins["Q"]["function"]) == "IQ" and plain(pins["Q_N"]["function"]) == "IQN"


def test_flop_arcs_have_their_timing_types_and_tables():
    cell = cell_of(parse_liberty(liberty.liberty_text(flop_result())), "hv_dfrbp_1")
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    for output, clear_type, sense, edge in (("Q", "clear", "positive_unate", "fall"),
                                            ("Q_N", "preset", "negative_unate", "rise")):
        clocked = timing_of(pins[output], "CLK", "rising_edge")
        assert plain(clocked["timing_sense"]) == "non_unate"
        assert [group.group_name for group in clocked.groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                                  "fall_transition"]
        cleared = timing_of(pins[output], "RESET_B", clear_type)
        assert plain(cleared["timing_sense"]) == sense
        assert [group.group_name for group in cleared.groups] == [f"cell_{edge}", f"{edge}_transition"]
        powers = {plain(group["related_pin"]): group for group in pins[output].get_groups("internal_power")}
        assert [group.group_name for group in powers["RESET_B"].groups] == [f"{edge}_power"]
        assert len(powers["CLK"].groups) == 2


def test_flop_constraints_hold_the_characterised_values():
    given = flop_cell(flop_result())
    cell = cell_of(parse_liberty(liberty.liberty_text(flop_result())), "hv_dfrbp_1")
    pins = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    for group in given["constraints"]:
        found = timing_of(pins[group["pin"]], "CLK", group["type"])
        for table in ("rise_constraint", "fall_constraint"):
            if table not in group:
                assert not found.get_groups(table)
                continue
            written = found.get_groups(table)[0]
            assert str(written.args[0]) == "constraint_template_4x4"
            assert list(written.get_array("index_1")[0]) == given["constraint_slews"]
            assert numpy.allclose(written.get_array("values"), numpy.array(group[table]), rtol=1e-5, atol=0)

    widths = {group["pin"]: group for group in given["pulse_widths"]}
    clock = timing_of(pins["CLK"], "CLK", "min_pulse_width")
    assert list(clock.get_groups("rise_constraint")[0].get_array("values")[0]) == widths["CLK"]["rise_constraint"]
    assert list(clock.get_groups("fall_constraint")[0].get_array("values")[0]) == widths["CLK"]["fall_constraint"]
    clear = timing_of(pins["RESET_B"], "RESET_B", "min_pulse_width")
    assert not clear.get_groups("rise_constraint")
    assert list(clear.get_groups("fall_constraint")[0].get_array("values")[0]) == widths["RESET_B"]["fall_constraint"]


def test_flop_clock_energy_and_leakage():
    given = flop_cell(flop_result())
    text = liberty.liberty_text(flop_result())
    cell = cell_of(parse_liberty(text), "hv_dfrbp_1")
    clock = next(pin for pin in cell.get_groups("pin") if pin.args == ["CLK"])
    [power] = clock.get_groups("internal_power")
    assert list(power.get_groups("rise_power")[0].get_array("values")[0]) == given["clock_power"]["rise_power"]
    assert "power_lut_template (clock_energy_template_5)" in text
    assert cell["cell_leakage_power"] == max(vector["power"] for vector in given["leakage"])
    assert len(cell.get_groups("leakage_power")) == 12


def test_templates_of_flops_only_where_a_flop_is():
    assert "constraint_template_4x4" not in liberty.liberty_text(result())
    assert "constraint_template_4x4" in liberty.liberty_text(flop_result())


def group_of(found, timing_type):
    return next(group for group in flop_cell(found)["constraints"] if group["type"] == timing_type)


def set_group(timing_type, table, value):
    def change(found):
        group_of(found, timing_type)[table] = value
    return change


FLOP_FAULTS = {
    "no_setup": (lambda found: flop_cell(found)["constraints"].pop(0), "needs one setup_rising group, not 0"),
    "two_holds": (lambda found: flop_cell(found)["constraints"].append(dict(group_of(found, "hold_rising"))),
                  "needs one hold_rising group, not 2"),
    "no_fall_setup": (lambda found: group_of(found, "setup_rising").pop("fall_constraint"),
                      "setup_rising fall_constraint: needs 4 rows"),
    "short_row": (set_group("removal_rising", "rise_constraint", [[0.1] * 4] * 3 + [[0.1] * 3]), "needs 4 values"),
    "nan_hold": (set_group("hold_rising", "rise_constraint", [[math.nan] * 4] * 4), "not a finite number"),
    "related_to_data": (lambda found: group_of(found, "recovery_rising").update(related_pin="D"),
                        "recovery_rising must constrain RESET_B to CLK"),
    "zero_width": (lambda found: flop_cell(found)["pulse_widths"][0]["rise_constraint"].__setitem__(1, 0.0),
                   "a width is not positive"),
    "no_clear_width": (lambda found: flop_cell(found)["pulse_widths"].pop(), "pulse widths of 2 pins"),
    "clock_not_marked": (lambda found: flop_cell(found)["inputs"]["CLK"].pop("clock"), "not marked as a clock"),
    "short_clock_power": (lambda found: flop_cell(found)["clock_power"]["fall_power"].pop(), "needs 5 values"),
    "no_clear_arc": (lambda found: flop_cell(found)["arcs"].pop(1), "no clear arc from RESET_B to Q"),
    "clear_arc_without_table": (lambda found: flop_cell(found)["arcs"][1].pop("fall_transition"), "needs 5 rows"),
    "combinational_arc": (lambda found: flop_cell(found)["arcs"][0].update(type="combinational"),
                          "timing type 'combinational'"),
    "unknown_type": (lambda found: flop_cell(found)["arcs"][0].update(type="falling_edge"),
                     "timing type 'falling_edge'"),
    "wrong_function": (lambda found: flop_cell(found)["outputs"]["Q"].update(function="!IQN"), "function IQ"),
    "no_role": (lambda found: flop_cell(found)["flop"].pop("qn"), "flop roles must be"),
    "slews_down": (lambda found: flop_cell(found).update(constraint_slews=[0.03, 0.8, 0.3, 2.0]),
                   "constraint_slews must rise"),
    "three_slews": (lambda found: flop_cell(found).update(constraint_slews=[0.03, 0.3, 2.0]),
                    "constraint_slews needs 4 values"),
}


@pytest.mark.parametrize("name", FLOP_FAULTS)
def test_flop_check_refuses(name):
    change, message = FLOP_FAULTS[name]
    found = flop_result()
    change(found)
    with pytest.raises(LibertyError, match=message):
        liberty.liberty_text(found)


def test_combinational_arc_of_a_logic_cell_may_not_be_clocked():
    found = result()
    logic_cell(found)["arcs"][0]["type"] = "rising_edge"
    with pytest.raises(LibertyError, match="timing type 'rising_edge'"):
        liberty.liberty_text(found)


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------


def tie_result(function="1"):
    found = result()
    found["cells"]["hv_tiehi"] = {"kind": "tie", "area": 7.2576, "outputs": {"L_HI": {"function": function}},
                                  "leakage": [{"when": "", "power": 0.001}], "cell_leakage_power": 0.001,
                                  "mean_leakage_power": 0.001}
    return found


def test_tie_has_its_constant_and_leakage_and_no_timing():
    cell = cell_of(parse_liberty(liberty.liberty_text(tie_result())), "hv_tiehi")
    assert float(cell["cell_leakage_power"]) == 0.001 and not cell.get_groups("leakage_power")
    pins = cell.get_groups("pin")
    assert [pin.args for pin in pins] == [["L_HI"]]
    assert plain(pins[0]["direction"]) == "output" and plain(pins[0]["function"]) == "1"
    assert not pins[0].get_groups("timing") and not pins[0].get_groups("internal_power")
    assert cell["dont_use"] is None


TIE_FAULTS = {
    "function": (lambda entry: entry["outputs"]["L_HI"].update(function="A"), "function 0 or 1"),
    "two_outputs": (lambda entry: entry["outputs"].update(L_LO={"function": "0"}), "one output"),
    "two_states": (lambda entry: entry["leakage"].append({"when": "", "power": 0.001}), "one leakage state"),
    "zero": (lambda entry: entry.update(cell_leakage_power=0.0), "not positive"),
    "text": (lambda entry: entry.update(cell_leakage_power="0.001"), "not a finite number"),
    "missing": (lambda entry: entry.pop("cell_leakage_power"), "not a finite number"),
}


@pytest.mark.parametrize("name", TIE_FAULTS)
def test_tie_check_refuses(name):
    change, message = TIE_FAULTS[name]
    found = tie_result()
    change(found["cells"]["hv_tiehi"])
    with pytest.raises(LibertyError, match=message):
        liberty.liberty_text(found)
