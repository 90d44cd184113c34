# ----------------------------------------------------------------------------
# test_network.py
# Dual networks, ordering rule, sizing and folding
# ----------------------------------------------------------------------------

import networkx as nx
import pytest

from irstack.network import network, tree as sp
from irstack.recipe import recipes

UNITS = {"wn": 0.3, "wp": 0.78, "l": 0.45}
WORKED = "D | A & (B | C)"


def cell(pulldown, inputs, arrival=()):
    entry = {"inputs": list(inputs), "output": "Y", "pulldown": pulldown}
    if arrival:
        entry["arrival"] = list(arrival)
    return recipes.recipe("hv_test_1", entry)


def roles(graph, rail):
    """Node roles for isomorphism: the output, the rail, or internal."""
    return {node: ("out" if node == "Y" else "rail" if node == rail else "inner") for node in graph}


def same_network(one, one_rail, other, other_rail):
    for graph, rail in ((one, one_rail), (other, other_rail)):
        nx.set_node_attributes(graph, roles(graph, rail), "role")
    return nx.is_isomorphic(one, other, node_match=lambda a, b: a["role"] == b["role"],
                            edge_match=lambda a, b: sorted(e["gate"] for e in a.values()) == sorted(e["gate"] for e in b.values()))


def expected_graph(edges):
    graph = nx.MultiGraph()
    for a, gate, b in edges:
        graph.add_edge(a, b, gate=gate)
    return graph


# ----------------------------------------------------------------------------
# Dual
# ----------------------------------------------------------------------------


def test_nand2_and_nor2_are_duals():
    nand = network.build(cell("A & B", "AB"), UNITS)
    nor = network.build(cell("A | B", "AB"), UNITS)
    assert same_network(nand.nmos, "VSS", nor.pmos, "VDD")
    assert same_network(nor.nmos, "VSS", nand.pmos, "VDD")
    assert not same_network(nand.nmos, "VSS", nand.pmos, "VDD")


def test_worked_gate_dual():
    built = network.build(cell(WORKED, "ABCD"), UNITS, bands={"n": 10 ** 6, "p": 10 ** 6})
    pull_up = expected_graph([("Y", "D", "p1"), ("p1", "A", "VDD"), ("p1", "B", "p2"), ("p2", "C", "VDD")])
    pull_down = expected_graph([("Y", "D", "VSS"), ("Y", "A", "n1"), ("n1", "B", "VSS"), ("n1", "C", "VSS")])
    assert same_network(built.pmos, "VDD", pull_up, "VDD")
    assert same_network(built.nmos, "VSS", pull_down, "VSS")
    assert not same_network(built.pmos, "VDD", pull_down, "VSS")


def test_dual_twice_is_the_tree():
    written = sp.from_expression(cell(WORKED, "ABCD").stages[0].pulldown)
    assert sp.dual(sp.dual(written)) == written
    assert sp.dual(written) != written


# ----------------------------------------------------------------------------
# Ordering rule
# ----------------------------------------------------------------------------


def touches_output(graph, gate):
    return all("Y" in (a, b) for a, b, data in graph.edges(data=True) if data["gate"] == gate)


@pytest.mark.parametrize("late", ["A", "B", "C", "D"])
def test_latest_input_next_to_output(late):
    arrival = [name for name in "ABCD" if name != late] + [late]
    built = network.build(cell(WORKED, "ABCD", arrival), UNITS)
    assert touches_output(built.nmos, late)
    assert touches_output(built.pmos, late)


def test_expression_order_stands_without_arrival():
    built = network.build(cell("A & B", "AB"), UNITS)
    assert touches_output(built.nmos, "A") and not touches_output(built.nmos, "B")
    built = network.build(cell("B & A", "AB"), UNITS)
    assert touches_output(built.nmos, "B") and not touches_output(built.nmos, "A")


def test_arrival_reorders_both_ways():
    early_b = network.build(cell("A & B", "AB", ["B", "A"]), UNITS)
    early_a = network.build(cell("A & B", "AB", ["A", "B"]), UNITS)
    assert touches_output(early_b.nmos, "A") and not touches_output(early_b.nmos, "B")
    assert touches_output(early_a.nmos, "B") and not touches_output(early_a.nmos, "A")


# ----------------------------------------------------------------------------
# Sizing and folding
# ----------------------------------------------------------------------------


def widths(built):
    return {(device.row, device.gate): (device.fingers, device.finger_w) for device in built.devices}


def test_series_widening():
    nand = widths(network.build(cell("A & B", "AB"), UNITS))
    assert nand[("n", "A")] == (1, 600) and nand[("p", "A")] == (1, 780)
    nor = widths(network.build(cell("A | B", "AB"), UNITS))
    assert nor[("n", "A")] == (1, 300) and nor[("p", "B")] == (1, 1560)


def test_worked_gate_folds_both_rows_alike():
    built = widths(network.build(cell(WORKED, "ABCD"), UNITS))
    assert built[("p", "D")] == (2, 1170) and built[("n", "D")] == (2, 300)
    assert built[("p", "B")] == (2, 1170) and built[("n", "B")] == (2, 300)
    assert built[("p", "A")] == (1, 1560) and built[("n", "A")] == (1, 600)


def test_fold_limits():
    bands = {"n": 1270, "p": 1690}
    assert network.fold({"n": 300, "p": 1690}, bands, 300) == (1, {"n": 300, "p": 1690})
    assert network.fold({"n": 300, "p": 1700}, bands, 300) == (2, {"n": 300, "p": 850})
    assert network.fold({"n": 1280, "p": 300}, bands, 300) == (2, {"n": 640, "p": 300})
    assert network.fold({"n": 1270, "p": 780}, bands, 300) == (1, {"n": 1270, "p": 780})


def test_finger_on_ten_nm_grid():
    fingers, finger_w = network.fold({"n": 600, "p": 2350}, {"n": 1270, "p": 1690}, 300)
    assert fingers == 2 and finger_w["p"] == 1180


def test_least_width_from_kit():
    assert network.least_width() == 300


def test_multi_stage_is_refused_for_now():
    recipe = recipes.read({"units": UNITS, "hv_buf_2": {"inputs": ["A"], "stages": [
        {"output": "n0", "pulldown": "A"}, {"output": "X", "pulldown": "n0", "drive": 2}]}}).recipes["hv_buf_2"]
    with pytest.raises(NotImplementedError):
        network.build(recipe, UNITS)


def test_device_json():
    built = network.build(cell("A & B", "AB"), UNITS)
    entry = network.to_json(built, UNITS)
    assert entry["ports"] == ["A", "B", "Y", "VDD", "VSS"]
    first = entry["devices"][0]
    assert first == {"name": "mn0", "model": "sg13_hv_nmos", "d": "Y", "g": "A", "s": "n1", "b": "VSS", "w": "0.6", "l": "0.45", "ng": 1}
