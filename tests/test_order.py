# ----------------------------------------------------------------------------
# test_order.py
# Euler search, breaks and plans
# ----------------------------------------------------------------------------

import tomllib
from collections import Counter
from pathlib import Path

import pytest

from irstack.network import network
from irstack.order import euler, plan
from irstack.recipe import recipes

ROOT = Path(__file__).resolve().parents[1]
UNITS = recipes.load(ROOT / "cells" / "cells.toml").units
WIDE = {"n": 10 ** 6, "p": 10 ** 6}


def built(pulldown, inputs, bands=None):
    recipe = recipes.recipe("hv_test_1", {"inputs": list(inputs), "output": "Y", "pulldown": pulldown})
    return network.build(recipe, UNITS, bands=bands)


def worked_gate():
    """hv_a21o1oi_1 from the test recipes, at the library's units."""
    with open(ROOT / "tests" / "cases" / "recipes.toml", "rb") as handle:
        entry = tomllib.load(handle)["hv_a21o1oi_1"]
    return network.build(recipes.recipe("hv_a21o1oi_1", entry), UNITS)


def search(net, limit=euler.SEARCH_LIMIT):
    return euler.search({"n": net.nmos, "p": net.pmos}, net.inputs, limit)


def assert_cover(net, order):
    """Each row is a sequence of trails that uses every finger once, with breaks where marked."""
    for row in euler.ROWS:
        graph = net.graph(row)
        used = Counter()
        previous = None
        for column in order.columns:
            step = column[row]
            assert step.kind.gate == column["n"].kind.gate == column["p"].kind.gate
            assert set(step.kind.ends) == {step.start, step.end}
            if previous is not None and not step.broken:
                assert previous.end == step.start
            used[step.kind] += 1
            previous = step
        assert used == euler.kinds_of(graph)
    assert order.slot_breaks == sum(any(column[row].broken for row in euler.ROWS) for column in order.columns)


def test_worked_gate_has_common_trail_when_folded():
    net = worked_gate()
    order = search(net)
    assert_cover(net, order)
    assert order.method == "exhaustive"
    assert order.slot_breaks == 0

    # each input takes one column per finger, and its NMOS and PMOS fold alike
    fingers = {"A": 1, "B": 2, "C": 2, "D": 2}
    assert sorted(net.inputs) == sorted(fingers)
    columns = Counter(column["n"].kind.gate for column in order.columns)
    for gate, count in fingers.items():
        devices = [device for device in net.devices if device.gate == gate]
        assert sorted(device.row for device in devices) == ["n", "p"], gate
        assert [device.fingers for device in devices] == [count, count], gate
        assert columns[gate] == count, gate
    assert len(order.columns) == sum(fingers.values())


def test_gate_without_common_trail_gets_fewest_breaks():
    net = built("A & (B | C) | D & (E | F) | G", "ABCDEFG", WIDE)
    order = search(net)
    assert_cover(net, order)
    assert order.method == "exhaustive"
    assert order.slot_breaks == 1


def test_simple_gates_need_no_break():
    for pulldown, inputs in [("A", "A"), ("A & B", "AB"), ("A | B", "AB"), ("A & B | C & D", "ABCD")]:
        net = built(pulldown, inputs)
        order = search(net)
        assert_cover(net, order)
        assert order.slot_breaks == 0


def test_search_limit_falls_back_to_greedy():
    net = built("A & (B | C) | D & (E | F) | G", "ABCDEFG", WIDE)
    order = search(net, limit=5)
    assert order.method == "greedy"
    assert_cover(net, order)


def test_unequal_graphs_are_refused():
    nand = built("A & B", "AB")
    inverter = built("A", "A")
    with pytest.raises(ValueError, match="different gate columns"):
        euler.search({"n": nand.nmos, "p": inverter.pmos}, ["A", "B"])


def test_search_is_repeatable():
    net = worked_gate()
    first = [(column["n"].start, column["n"].kind.device) for column in search(net).columns]
    second = [(column["n"].start, column["n"].kind.device) for column in search(net).columns]
    assert first == second


def test_lower_bound_counts_odd_nodes():
    net = built("A & (B | C) | D & (E | F) | G", "ABCDEFG", WIDE)
    assert euler.breaks_needed(euler.kinds_of(net.nmos), None) == 1
    assert euler.breaks_needed(Counter(), "Y") == 0


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------


def test_nand2_plan_contacts():
    net = built("A & B", "AB")
    entry = plan.build(net, search(net))
    nmos = entry["slots"]["n"]
    assert [slot["contact"] for slot in nmos] == [True, False, True]
    assert {nmos[0]["net"], nmos[2]["net"]} == {"Y", "VSS"}
    assert all(slot["contact"] for slot in entry["slots"]["p"])


def test_break_becomes_slot():
    net = built("A & (B | C) | D & (E | F) | G", "ABCDEFG", WIDE)
    entry = plan.build(net, search(net))
    breaks = [slot for row in entry["slots"].values() for slot in row if "break" in slot]
    assert len(breaks) >= 1
    assert len(entry["slots"]["n"]) == len(entry["columns"]) + 1


def test_fewest_breaks_whatever_the_input_order():
    for inputs in ("ABCDEFG", "GFEDCBA"):
        recipe = recipes.recipe("hv_test_1", {"inputs": list(inputs), "output": "Y", "pulldown": "A & (B | C) | D & (E | F) | G"})
        net = network.build(recipe, UNITS, bands=WIDE)
        order = search(net)
        assert_cover(net, order)
        assert order.slot_breaks == 1
