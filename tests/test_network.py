# ----------------------------------------------------------------------------
# test_network.py
# Dual networks, ordering rule, sizing and folding
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import networkx as nx
import pytest

from irstack import build
from irstack.network import network, tree
from irstack.recipe import recipes

UNITS = recipes.load(Path(__file__).resolve().parents[1] / "cells" / "cells.toml").units
UNIT_NM = {"n": round(UNITS["wn"] * 1000), "p": round(UNITS["wp"] * 1000)}
WIDE = {"n": 10 ** 6, "p": 10 ** 6}
WORKED = "D | A & (B | C)"


def cell(pulldown, inputs, arrival=(), drive=1):
    entry = {"inputs": list(inputs), "output": "Y", "pulldown": pulldown}
    if drive != 1:
        entry["drive"] = drive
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
    built = network.build(cell(WORKED, "ABCD"), UNITS, bands=WIDE)
    pull_up = expected_graph([("Y", "D", "p1"), ("p1", "A", "VDD"), ("p1", "B", "p2"), ("p2", "C", "VDD")])
    pull_down = expected_graph([("Y", "D", "VSS"), ("Y", "A", "n1"), ("n1", "B", "VSS"), ("n1", "C", "VSS")])
    assert same_network(built.pmos, "VDD", pull_up, "VDD")
    assert same_network(built.nmos, "VSS", pull_down, "VSS")
    assert not same_network(built.pmos, "VDD", pull_down, "VSS")


def test_dual_twice_is_the_tree():
    written = tree.from_expression(cell(WORKED, "ABCD").stages[0].pulldown)
    assert tree.dual(tree.dual(written)) == written
    assert tree.dual(written) != written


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


@pytest.mark.parametrize("arrival,rank", [(["A", "C", "B"], 2), (["B", "C", "A"], 2), (["C", "A"], 1), (["C"], -1)])
def test_latest_takes_the_latest_input(arrival, rank):
    written = tree.from_expression({"op": "&", "args": ["A", "B"]})
    assert tree.latest(written, arrival) == rank


# ----------------------------------------------------------------------------
# Series depth
# ----------------------------------------------------------------------------


def pulldown(text):
    return tree.from_expression(cell(text, sorted(set(text) & set("ABCD"))).stages[0].pulldown)


def chains_by_input(text):
    written = pulldown(text)
    lengths = tree.chain_lengths(written)
    return {leaf.net: lengths[leaf.index] for leaf in tree.leaves(written)}


@pytest.mark.parametrize("text,deepest", [
    ("A & B | C", 2), ("C | A & B", 2),
    ("(A & B | C) & D", 3), ("(C | A & B) & D", 3),
    ("A & (B | C & D)", 3), ("A & (C & D | B)", 3),
])
def test_depth_takes_the_deepest_branch(text, deepest):
    assert tree.depth(pulldown(text)) == deepest


@pytest.mark.parametrize("text", ["(A & B | C) & D", "(C | A & B) & D"])
def test_chain_lengths_with_unequal_branches(text):
    assert chains_by_input(text) == {"A": 3, "B": 3, "C": 2, "D": 3}


@pytest.mark.parametrize("text", ["A & B | C", "C | A & B"])
def test_chain_lengths_of_parallel_branches(text):
    assert chains_by_input(text) == {"A": 2, "B": 2, "C": 1}


# ----------------------------------------------------------------------------
# Sizing and folding
# ----------------------------------------------------------------------------


def widths(built):
    return {(device.row, device.gate): (device.fingers, device.finger_w) for device in built.devices}


def widths_total(built):
    return {(device.row, device.gate): device.w for device in built.devices}


def capped(chain, row, bands):
    return min(chain * UNIT_NM[row], bands[row])


def test_series_device_sized_by_the_deeper_branch():
    one = widths_total(network.build(cell("(A & B | C) & D", "ABCD"), UNITS, bands=WIDE))
    other = widths_total(network.build(cell("(C | A & B) & D", "ABCD"), UNITS, bands=WIDE))
    assert one == other
    assert one[("n", "D")] == 3 * UNIT_NM["n"]


def test_series_widening():
    nand = widths(network.build(cell("A & B", "AB"), UNITS, bands=WIDE))
    assert nand[("n", "A")] == (1, 2 * UNIT_NM["n"]) and nand[("p", "A")] == (1, UNIT_NM["p"])
    nor = widths(network.build(cell("A | B", "AB"), UNITS, bands=WIDE))
    assert nor[("n", "A")] == (1, UNIT_NM["n"]) and nor[("p", "B")] == (1, 2 * UNIT_NM["p"])


@pytest.mark.parametrize("text,row", [("A & B & C", "n"), ("A | B | C", "p"), ("A & B & C & D", "n")])
def test_series_widening_stops_at_the_band(text, row):
    bands = network.band_widths()
    inputs = "".join(sorted(set(text) - set(" &|")))
    built = widths(network.build(cell(text, inputs), UNITS))
    for gate in inputs:
        assert built[(row, gate)] == (1, bands[row]), gate


# Longest NMOS and PMOS chain through each input of the worked gate, from its
# pull-down D | A & (B | C) and pull-up D & (A | B & C).
WORKED_CHAINS = {"A": (2, 2), "B": (2, 3), "C": (2, 3), "D": (1, 3)}


def test_worked_gate_folds_nothing():
    bands = network.band_widths()
    built = widths(network.build(cell(WORKED, "ABCD"), UNITS))
    for gate, (n_chain, p_chain) in WORKED_CHAINS.items():
        assert built[("n", gate)] == (1, capped(n_chain, "n", bands)), gate
        assert built[("p", gate)] == (1, capped(p_chain, "p", bands)), gate


def test_drive_folds_both_rows_alike():
    bands = network.band_widths()
    built = widths(network.build(cell("A | B | C", "ABC", drive=4), UNITS))
    for gate in "ABC":
        assert built[("n", gate)] == (4, UNIT_NM["n"]), gate
        assert built[("p", gate)] == (4, bands["p"]), gate


def test_fold_limits():
    bands = {"n": 1270, "p": 1690}
    assert network.fold({"n": 300, "p": 1690}, bands, 300) == (1, {"n": 300, "p": 1690})
    assert network.fold({"n": 600, "p": 1700}, bands, 300) == (2, {"n": 300, "p": 850})
    assert network.fold({"n": 1280, "p": 600}, bands, 300) == (2, {"n": 640, "p": 300})
    assert network.fold({"n": 1270, "p": 780}, bands, 300) == (1, {"n": 1270, "p": 780})


@pytest.mark.parametrize("widths_nm,finger_w", [
    ({"n": 2000, "p": 4000}, {"n": 660, "p": 1330}),
    ({"n": 3000, "p": 2000}, {"n": 1000, "p": 660}),
    ({"p": 4000, "n": 2000}, {"n": 660, "p": 1330}),
    ({"p": 2000, "n": 3000}, {"n": 1000, "p": 660}),
])
def test_fold_takes_the_greater_finger_count(widths_nm, finger_w):
    assert network.fold(widths_nm, {"n": 1270, "p": 1690}, 300) == (3, finger_w)


def test_finger_rounds_down_to_the_ten_nm_grid():
    fingers, finger_w = network.fold({"n": 600, "p": 2350}, {"n": 1270, "p": 1690}, 300)
    assert fingers == 2 and finger_w["p"] == 1170


@pytest.mark.parametrize("width", [300, 599, 600, 1271, 1690, 1691, 2350, 4000, 5071])
def test_no_device_wider_than_its_sized_width(width):
    fingers, finger_w = network.fold({"n": 1200, "p": width}, {"n": 1270, "p": 1690}, 300)
    assert fingers * finger_w["p"] <= width
    assert width - fingers * finger_w["p"] < fingers * 10


@pytest.mark.parametrize("widths_nm", [{"n": 590, "p": 1700}, {"p": 1700, "n": 590}])
def test_finger_below_the_least_width_fails(widths_nm):
    with pytest.raises(ValueError, match="below the least width"):
        network.fold(widths_nm, {"n": 1270, "p": 1690}, 300)


def test_sized_width():
    assert network.sized(3, 300, 700, 1) == 700
    assert network.sized(2, 300, 700, 1) == 600
    assert network.sized(3, 300, 700, 2) == 1400
    assert network.sized(1, 1080, 2260, 4) == 4320


def test_least_width_from_kit():
    assert network.least_width() == 300


@pytest.mark.parametrize("params", [
    {"nmosHV_minW": "0.30u", "pmosHV_minW": "0.35u"},
    {"nmosHV_minW": "0.35u", "pmosHV_minW": "0.30u"},
])
def test_least_width_takes_the_wider_device(params):
    assert network.least_width(params) == 350


@pytest.mark.parametrize("params", [{"nmosHV_minW": "0.30u"}, {"nmosHV_minW": "0.30u", "pmosHV_minW": "wide"}])
def test_least_width_needs_both_devices(params):
    with pytest.raises(ValueError, match="pmosHV_minW"):
        network.least_width(params)


def test_stages_share_the_graphs_with_their_own_device_numbers():
    recipe = recipes.read({"units": UNITS, "hv_buf_2": {"inputs": ["A"], "stages": [
        {"output": "AN", "pulldown": "A"}, {"output": "X", "pulldown": "AN", "drive": 2}]}}).recipes["hv_buf_2"]
    built = network.build(recipe, UNITS)
    assert [(device.name, device.gate, device.drain, device.w) for device in built.devices] == [
        ("mn0", "A", "AN", UNIT_NM["n"]), ("mn1", "AN", "X", 2 * UNIT_NM["n"]),
        ("mp0", "A", "AN", UNIT_NM["p"]), ("mp1", "AN", "X", 2 * UNIT_NM["p"]),
    ]
    assert set(built.nmos) == {"AN", "X", "VSS"} and set(built.pmos) == {"AN", "X", "VDD"}
    assert not built.dual


# ----------------------------------------------------------------------------
# Transmission gates
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop():
    library = build.load(Path(__file__).resolve().parents[1] / "cells" / "cells.toml")
    return network.build(library.recipes["hv_dfrbp_1"], UNITS)


def edges(graph, gate):
    return sorted((tuple(sorted((a, b))), data["device"], data["w"]) for a, b, data in graph.edges(data=True)
                  if data["gate"] == gate)


def test_pass_gate_is_one_nmos_and_one_pmos_edge(flop):
    built = flop
    nmos = [edge for edge in edges(built.nmos, "clkn") if edge[0] == ("D", "mi")]
    pmos = [edge for edge in edges(built.pmos, "clkp") if edge[0] == ("D", "mi")]
    assert nmos == [(("D", "mi"), "mn2", UNIT_NM["n"])]
    assert pmos == [(("D", "mi"), "mp2", UNIT_NM["p"])]

    # both gates of the latch node mi, NMOS gated by on and PMOS by off
    assert [edge[0] for edge in edges(built.nmos, "clkp")] == [("mb", "si"), ("mf", "mi")]
    assert [edge[0] for edge in edges(built.pmos, "clkn")] == [("VDD", "clkp"), ("mb", "si"), ("mf", "mi")]


def test_flop_devices(flop):
    built = flop
    names = [device.name for device in built.devices]
    assert len(names) == 28 and len(set(names)) == 28
    assert built.nmos.number_of_edges() == built.pmos.number_of_edges() == 14
    assert not built.dual

    # series nets of the two NANDs stay apart, and every NAND device keeps the library's sizing
    inner = sorted(node for node in built.nmos if recipes.INTERNAL_NET.match(node))
    assert inner == ["n1", "n2"] and not any(recipes.INTERNAL_NET.match(node) for node in built.pmos)
    nand = {device.name: device.w for device in built.devices if device.gate in ("mi", "sn") and device.drain in ("mb", "sf")}
    assert nand == {"mn3": 2 * UNIT_NM["n"], "mn9": 2 * UNIT_NM["n"], "mp3": UNIT_NM["p"], "mp9": UNIT_NM["p"]}


def test_flop_json_carries_the_pins_and_stages(flop):
    entry = network.to_json(flop, UNITS)
    assert entry["flop"] == {"clock": "CLK", "data": "D", "clear": "RESET_B", "q": "Q", "qn": "Q_N"}
    assert entry["stages"][2] == {"output": "mi", "pass": "D", "on": "clkn", "off": "clkp"}
    assert entry["stages"][3] == {"output": "mb", "pulldown": {"op": "&", "args": ["mi", "RESET_B"]}}
    assert list(entry)[-1] == "flop"


def test_cell_without_flop_has_no_flop_key():
    assert "flop" not in network.to_json(network.build(cell("A & B", "AB"), UNITS), UNITS)


# ----------------------------------------------------------------------------
# Net names and JSON
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("text", [WORKED, "A & B & C & D", "(A | B) & (C | D)"])
def test_internal_nets_take_the_reserved_form(text):
    built = network.build(cell(text, "ABCD"), UNITS)
    inner = [node for graph in (built.nmos, built.pmos) for node in graph if node not in built.ports]
    assert inner and all(recipes.INTERNAL_NET.match(node) for node in inner)


def test_device_json():
    built = network.build(cell("A & B", "AB"), UNITS)
    entry = network.to_json(built, UNITS)
    assert entry["ports"] == ["A", "B", "Y", "VDD", "VSS"]
    first = entry["devices"][0]
    assert first == {"name": "mn0", "model": "sg13_hv_nmos", "d": "Y", "g": "A", "s": "n1", "b": "VSS",
                     "w": network.microns(2 * UNIT_NM["n"]), "l": network.microns(round(UNITS["l"] * 1000)), "ng": 1}


# ----------------------------------------------------------------------------
# Mirror pull-up and ties
# ----------------------------------------------------------------------------

CARRY = "A & B | C & (A | B)"


def test_mirror_copies_the_pulldown_in_pmos():
    built = network.build(recipes.recipe("hv_test_1", {"inputs": ["A", "B", "C"], "output": "Y", "pulldown": CARRY,
                                                       "pullup": "mirror"}), UNITS)
    assert same_network(built.nmos, "VSS", built.pmos, "VDD")
    dual = network.build(cell(CARRY, "ABC"), UNITS)
    assert not same_network(dual.nmos, "VSS", dual.pmos, "VDD")
    assert not built.dual and dual.dual

    # each PMOS takes the chain length of its NMOS twin: two in series
    assert {device.w for device in built.devices if device.row == "p"} == {2 * UNIT_NM["p"]}


def test_adder_has_twenty_eight_devices():
    library = recipes.load(Path(__file__).resolve().parents[1] / "cells" / "cells.toml")
    built = network.build(library.recipes["hv_fa_1"], UNITS)
    assert len(built.devices) == 28
    assert built.nmos.number_of_edges() == built.pmos.number_of_edges() == 14
    entry = network.to_json(built, UNITS)
    assert [stage.get("pullup") for stage in entry["stages"]] == ["mirror", "mirror", None, None]


@pytest.mark.parametrize("level, drive, hold", [(1, "p", "n"), (0, "n", "p")], ids=["tiehi", "tielo"])
def test_tie_holds_its_output_device_on_a_diode(level, drive, hold):
    output = "L_HI" if level else "L_LO"
    recipe = recipes.recipe("hv_test_1", {"kind": "tie", "output": output, "level": level})
    built = network.build(recipe, UNITS)
    devices = {device.row: device for device in built.devices}
    held = f"{hold}1"
    assert (devices[drive].drain, devices[drive].gate, devices[drive].source) == (output, held, network.RAILS[drive])
    assert (devices[hold].drain, devices[hold].gate, devices[hold].source) == (held, held, network.RAILS[hold])
    assert all(device.gate not in ("VDD", "VSS") for device in built.devices)
    assert recipes.INTERNAL_NET.match(held)

    entry = network.to_json(built, UNITS)
    assert entry["kind"] == "tie" and entry["inputs"] == [] and entry["outputs"] == [output]
    assert entry["stages"] == [{"output": output, "level": level}]


# ----------------------------------------------------------------------------
# Series orders the rule allows
# ----------------------------------------------------------------------------


def shape(node):
    if isinstance(node, tree.Leaf):
        return node.net
    return (node.op, tuple(shape(child) for child in node.children))


@pytest.mark.parametrize("text,arrival,count", [
    ("A & B & C", [], 6),
    ("A & B & C", ["C"], 2),
    ("A & B & C", ["A", "B", "C"], 1),
    ("A & (B | C & D)", [], 4),
    ("A | B | C", [], 1),
])
def test_arrangements_of_a_tree(text, arrival, count):
    written = pulldown(text)
    found = tree.arrangements(written, arrival)
    assert len(found) == count == tree.arrangement_count(written, arrival)
    assert found[0] == tree.ordered(written, arrival)
    assert len({shape(item) for item in found}) == count
    for item in found:
        assert sorted(leaf.index for leaf in tree.leaves(item)) == sorted(leaf.index for leaf in tree.leaves(written))


def test_arrangements_keep_the_latest_first():
    written = pulldown("A & B & C & D")
    for item in tree.arrangements(written, ["B", "D"]):
        assert [leaf.net for leaf in tree.leaves(item)][:2] == ["D", "B"]


def test_cell_arrangements_cover_both_rows():
    recipe = cell("A & B | C", "ABC")
    assert network.arrangement_count(recipe) == 4
    nets = {(touches_output(network.build(recipe, UNITS, arrangement=item).nmos, "A"),
             touches_output(network.build(recipe, UNITS, arrangement=item).pmos, "C"))
            for item in network.arrangements(recipe)}
    assert nets == {(True, True), (True, False), (False, True), (False, False)}
