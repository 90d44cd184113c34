# ----------------------------------------------------------------------------
# test_order.py
# Euler search, breaks and plans
# ----------------------------------------------------------------------------

import tomllib
from collections import Counter
from pathlib import Path

import pytest

from irstack import build
from irstack.layout import stack, template
from irstack.network import network
from irstack.order import euler, plan, rank
from irstack.recipe import recipes

ROOT = Path(__file__).resolve().parents[1]
UNITS = recipes.load(ROOT / "cells" / "cells.toml").units
WIDE = {"n": 10 ** 6, "p": 10 ** 6}


def built(pulldown, inputs, bands=None):
    recipe = recipes.recipe("hv_test_1", {"inputs": list(inputs), "output": "Y", "pulldown": pulldown})
    return network.build(recipe, UNITS, bands=bands)


def worked_gate(drive=1):
    """hv_a21o1oi_1 from the library's recipes, at the library's units."""
    with open(ROOT / "cells" / "cells.toml", "rb") as handle:
        entry = tomllib.load(handle)["hv_a21o1oi_1"]
    if drive != 1:
        entry["drive"] = drive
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


@pytest.mark.parametrize("drive,count", [(1, 1), (2, 2)])
def test_worked_gate_has_common_trail(drive, count):
    net = worked_gate(drive)
    order = search(net)
    assert_cover(net, order)
    assert order.method == "exhaustive"
    assert order.slot_breaks == 0

    # each input takes one column per finger, and its NMOS and PMOS fold alike
    columns = Counter(column["n"].kind.gate for column in order.columns)
    for gate in net.inputs:
        devices = [device for device in net.devices if device.gate == gate]
        assert sorted(device.row for device in devices) == ["n", "p"], gate
        assert [device.fingers for device in devices] == [count, count], gate
        assert columns[gate] == count, gate
    assert len(order.columns) == count * len(net.inputs)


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


# ----------------------------------------------------------------------------
# Candidates and ranking
# ----------------------------------------------------------------------------


def case(name):
    with open(ROOT / "tests" / "cases" / "expressions.toml", "rb") as handle:
        entry = tomllib.load(handle)[name]
    return network.build(recipes.recipe(name, entry), UNITS)


def steps(order):
    return [(column["n"].kind, column["n"].start, column["p"].kind, column["p"].start) for column in order.columns]


def test_candidates_start_with_the_search_order():
    net = case("hv_a22oi_1")
    found = search(net)
    orders = euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, found)
    assert steps(orders[0]) == steps(found)
    assert len({tuple(steps(order)) for order in orders}) == len(orders)
    for order in orders:
        assert_cover(net, order)
        assert order.slot_breaks == found.slot_breaks


@pytest.mark.parametrize("count", [1, 3])
def test_candidates_are_bounded_by_count(count):
    net = case("hv_a22oi_1")
    orders = euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, search(net), count)
    assert len(orders) == count


def test_candidates_keep_the_fewest_breaks():
    net = built("A & (B | C) | D & (E | F) | G", "ABCDEFG", WIDE)
    found = search(net)
    orders = euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, found, 12)
    assert len(orders) == 12
    assert {order.slot_breaks for order in orders} == {1}


def test_greedy_order_has_no_rivals():
    net = built("A & (B | C) | D & (E | F) | G", "ABCDEFG", WIDE)
    found = search(net, limit=5)
    assert euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, found) == [found]


def test_rank_keeps_the_first_order_that_wires_on_metal1():
    net = built("A & B", "AB")
    choice = rank.choose(net, search(net))
    assert (choice.place, choice.jumpers) == (0, 0)
    assert choice.plan == plan.build(net, search(net))
    assert choice.note() == "candidate 1 of 4 candidates wires on Metal1 alone"


def test_rank_passes_over_orders_that_need_metal2():
    net = case("hv_o21ai_1")
    orders = euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, search(net))
    rules = template.load_rules()
    first = rank.jumpers(plan.build(net, orders[0]), rules, (False,))
    choice = rank.choose(net, search(net))
    assert first is None
    assert choice.place > 0 and choice.jumpers == 0
    assert steps(choice.order) == steps(orders[choice.place])


def test_rank_takes_one_jumper_where_metal1_cannot_wire():
    net = case("hv_o211ai_1")
    choice = rank.choose(net, search(net))
    assert choice.jumpers == 1
    assert choice.note() == ("none of 4 candidates wires on Metal1 alone, candidate 1 "
                             "takes the fewest Metal2 jumpers (1)")


@pytest.mark.parametrize("counts, place", [
    ([2, 3, 3, 3], 0), ([3, 2, 3, 3], 1), ([3, 2, None, 2], 1), ([None, 2, 3, 4], 1),
    ([4, 3, 1, 2], 2), ([2, 2, 2, 2], 0),
])
def test_rank_takes_the_fewest_jumpers(monkeypatch, counts, place):
    net = case("hv_a22oi_1")
    orders = euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, search(net))[:4]
    plans = [plan.build(net, order) for order in orders]

    def jumpers(entry, rules, stages):
        if stages == (False,):
            return None
        return counts[plans.index(entry)]

    monkeypatch.setattr(rank, "jumpers", jumpers)
    choice = rank.choose(net, search(net), count=4)
    assert (choice.place, choice.jumpers) == (place, counts[place])


def test_log_names_the_candidate_limit():
    net = case("hv_a22oi_1")
    choice = rank.Choice(search(net), {}, 2, 8, 0, limit=8)
    assert choice.note() == "candidate 3 of 8 candidates (the limit) wires on Metal1 alone"
    choice.candidates = 7
    assert choice.note() == "candidate 3 of 7 candidates wires on Metal1 alone"


def test_split_cells_rank_fewer_candidates():
    assert rank.SPLIT_CANDIDATES < euler.CANDIDATES
    choice = rank.Choice(None, {}, 1, rank.SPLIT_CANDIDATES, 10, limit=rank.SPLIT_CANDIDATES)
    assert choice.note() == ("none of 8 candidates (the limit) wires on Metal1 alone, "
                             "candidate 2 takes the fewest Metal2 jumpers (10)")


def test_rank_keeps_the_first_order_where_none_wires(monkeypatch):
    net = case("hv_a22oi_1")
    monkeypatch.setattr(rank, "jumpers", lambda entry, rules, stages: None)
    choice = rank.choose(net, search(net), count=4)
    assert choice.place == 0 and choice.jumpers is None
    assert choice.note() == "none of 4 candidates (the limit) wires, the first is kept"


def test_rank_is_repeatable():
    net = case("hv_maj3i_1")
    first = rank.choose(net, search(net))
    second = rank.choose(net, search(net))
    assert first.plan == second.plan and first.place == second.place


@pytest.mark.parametrize("name", ["hv_nand3_1", "hv_nor3_1"])
def test_three_input_gates_take_seven_tracks(name):
    net = case(name)
    choice = rank.choose(net, search(net))
    width = stack.Geometry(choice.plan, stack.Rules()).width
    assert width <= 7 * template.TRACK_X


def test_build_log_states_the_ranking(tmp_path):
    with open(ROOT / "tests" / "cases" / "expressions.toml", "rb") as handle:
        entry = tomllib.load(handle)["hv_o211ai_1"]
    line = build.build_cell(recipes.recipe("hv_o211ai_1", entry), UNITS, tmp_path)
    assert "series order 7 of 12," in line
    assert line.endswith("0 breaks, candidate 1 of 4 candidates wires on Metal1 alone")


# ----------------------------------------------------------------------------
# Series orders when arrivals tie
# ----------------------------------------------------------------------------

A221OI = "A1 & A2 | B1 & B2 | C1"


def gate(pulldown, arrival=None):
    entry = {"inputs": ["A1", "A2", "B1", "B2", "C1"], "output": "Y", "pulldown": pulldown}
    if arrival is not None:
        entry["arrival"] = arrival
    return recipes.recipe("hv_test_1", entry)


def width(arranged):
    return stack.Geometry(arranged.choice.plan, stack.Rules()).width


def at_output(net, row, gate_net):
    return all("Y" in (a, b) for a, b, data in net.graph(row).edges(data=True) if data["gate"] == gate_net)


@pytest.mark.parametrize("pulldown", ["A1 & A2 | C1 | B1 & B2", "C1 | B2 & B1 | A2 & A1"])
def test_written_orders_give_equal_widths(pulldown):
    first, second = build.arrange(gate(A221OI), UNITS), build.arrange(gate(pulldown), UNITS)
    assert first.choice.order.slot_breaks == second.choice.order.slot_breaks == 0
    assert width(first) == width(second) == 11 * template.TRACK_X


def test_or_and_orders_give_equal_widths():
    first = build.arrange(gate("(A1 | A2) & (B1 | B2) & C1"), UNITS)
    second = build.arrange(gate("C1 & (B2 | B1) & (A1 | A2)"), UNITS)
    assert first.choice.order.slot_breaks == second.choice.order.slot_breaks == 0
    assert width(first) == width(second)


def test_written_order_costs_a_break():
    net = network.build(gate(A221OI), UNITS)
    assert search(net).slot_breaks == 1


@pytest.mark.parametrize("late", ["B2", "B1", "A2"])
def test_arrival_keeps_the_latest_input_at_the_output(late):
    arrival = [name for name in ("A1", "A2", "B1", "B2", "C1") if name != late] + [late]
    arranged = build.arrange(gate(A221OI, arrival), UNITS)
    assert arranged.total == 1
    assert at_output(arranged.network, "n", late)


def test_partial_arrival_searches_the_ties_only():
    arranged = build.arrange(gate(A221OI, ["B2"]), UNITS)
    assert arranged.total == 4
    assert at_output(arranged.network, "n", "B2")
    assert arranged.choice.order.slot_breaks == 0


@pytest.mark.parametrize("limit,searched", [(24, True), (23, False)])
def test_series_order_limit(monkeypatch, limit, searched):
    monkeypatch.setattr(build, "SERIES_ORDERS", limit)
    arranged = build.arrange(gate(A221OI), UNITS)
    assert arranged.total == 24
    assert (arranged.choice.order.slot_breaks == 0) == searched
    assert ("so the stable order is kept" in build.series_note(arranged)) != searched


def wired_place(name):
    """Place among the orders with the fewest breaks of the first that wires on Metal1 alone."""
    with open(ROOT / "tests" / "cases" / "expressions.toml", "rb") as handle:
        recipe = recipes.recipe(name, tomllib.load(handle)[name])
    fewest = []
    for arrangement in network.arrangements(recipe):
        net = network.build(recipe, UNITS, arrangement=arrangement)
        fewest.append((search(net).slot_breaks, net))
    least = min(breaks for breaks, _ in fewest)
    tied = [net for breaks, net in fewest if breaks == least]
    return recipe, next(place for place, net in enumerate(tied) if rank.choose(net, search(net)).jumpers == 0)


@pytest.mark.parametrize("spare,jumpers", [(1, 0), (0, 1)])
def test_wired_order_limit(monkeypatch, spare, jumpers):
    recipe, place = wired_place("hv_o211ai_1")
    assert place >= 1
    monkeypatch.setattr(build, "WIRED_ORDERS", place + spare)
    assert build.arrange(recipe, UNITS).choice.jumpers == jumpers


@pytest.mark.parametrize("counts,taken", [((2, 1), 1), ((1, 2), 0)])
def test_fewest_jumpers_across_orders(monkeypatch, counts, taken):
    calls = iter([*counts, 3, 3, 3, 3, 3, 3])
    seen = []

    def choose(net, found, count=euler.CANDIDATES, rules=None):
        seen.append(found)
        return rank.Choice(found, {}, 0, 1, next(calls))

    monkeypatch.setattr(rank, "choose", choose)
    arranged = build.arrange(gate("(A1 | A2) & (B1 | B2) & C1"), UNITS)
    assert len(seen) == build.WIRED_ORDERS
    assert arranged.choice.jumpers == 1
    assert arranged.choice.order is seen[taken]


# ----------------------------------------------------------------------------
# Split gate columns
# ----------------------------------------------------------------------------

def flop_recipe():
    return build.load(ROOT / "cells" / "cells.toml").recipes["hv_dfrbp_1"]


@pytest.fixture(scope="module")
def flop():
    net = network.build(flop_recipe(), UNITS)
    return net, euler.search({"n": net.nmos, "p": net.pmos}, net.inputs, split=True)


def assert_split_cover(net, order):
    """Each row is a sequence of trails over every finger once, whatever the gate of the other row."""
    for row in euler.ROWS:
        used = Counter()
        previous = None
        for column in order.columns:
            step = column[row]
            assert set(step.kind.ends) == {step.start, step.end}
            if previous is not None and not step.broken:
                assert previous.end == step.start
            used[step.kind] += 1
            previous = step
        assert used == euler.kinds_of(net.graph(row))


def nets_across(order):
    """Signal nets begun and not finished at each slot between two columns."""
    total = Counter()
    for column in order.columns:
        for row in euler.ROWS:
            total.update(euler._signal_nets(column[row].kind))
    used = Counter()
    found = []
    for column in order.columns[:-1]:
        for row in euler.ROWS:
            used.update(euler._signal_nets(column[row].kind))
        found.append(sum(0 < used[net] < total[net] for net in used))
    return found


def test_flop_columns_pair_gates_of_two_nets(flop):
    net, order = flop
    assert_split_cover(net, order)
    assert order.method == "exhaustive" and order.split
    assert len(order.columns) == 14 and order.slot_breaks == 4
    assert max(nets_across(order)) == order.across == 4
    pairs = {(column["n"].kind.device, column["p"].kind.device) for column in order.columns
             if column["n"].kind.gate != column["p"].kind.gate}
    assert order.split_columns == len(pairs) == 4
    assert ("mn2", "mp2") in pairs


def test_fewer_nets_across_cannot_be_had(flop):
    net, order = flop
    remaining = {row: euler.kinds_of(net.graph(row)) for row in euler.ROWS}
    gates = euler.gate_order(remaining, net.inputs, True)
    state = {"expansions": 0}
    for allowed in range(len(order.columns)):
        assert euler._deepen_split(remaining, gates, allowed, euler.SEARCH_LIMIT, state, across=3) is None
    assert euler._deepen_split(remaining, gates, 3, euler.SEARCH_LIMIT, state, across=4) is None


@pytest.mark.parametrize("spare, method", [(0, "exhaustive"), (-1, "greedy")])
def test_split_search_limit(flop, spare, method):
    net, order = flop
    found = euler.search({"n": net.nmos, "p": net.pmos}, net.inputs, order.expansions + spare, split=True)
    assert found.method == method
    assert_split_cover(net, found)
    if method == "greedy":
        assert found.slot_breaks == 7 and found.row_breaks == {"n": 4, "p": 5}
        assert euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, found) == [found]


def test_split_candidates_keep_breaks_and_nets_across(flop):
    net, order = flop
    orders = euler.candidates({"n": net.nmos, "p": net.pmos}, net.inputs, order, 6)
    assert steps(orders[0]) == steps(order)
    assert len({tuple(steps(found)) for found in orders}) == 6
    for found in orders:
        assert_split_cover(net, found)
        assert found.slot_breaks == 4 and max(nets_across(found)) <= 4


def test_split_search_needs_equal_finger_counts():
    nand = built("A & B", "AB")
    inverter = built("A", "A")
    with pytest.raises(ValueError, match="hold 2 and 1 fingers"):
        euler.search({"n": nand.nmos, "p": inverter.pmos}, ["A", "B"], split=True)


def test_single_stage_gates_never_split():
    net = case("hv_a22oi_1")
    assert net.dual
    order = search(net)
    assert not order.split and order.split_columns == 0


def test_split_plan_contacts_both_gate_nets(flop):
    net, order = flop
    entry = plan.build(net, order)
    split = [column for column in entry["columns"] if column["n"]["gate"] != column["p"]["gate"]]
    assert len(split) == 4
    assert {column["n"]["gate"] for column in split} | {column["p"]["gate"] for column in split} == {"clkn", "clkp"}
    assert all(slot["contact"] for row in entry["slots"].values() for slot in row
               if "net" in slot and slot["net"] in ("clkn", "clkp"))


def test_build_log_states_the_split_search(tmp_path, monkeypatch):
    monkeypatch.setattr(euler, "candidates", lambda graphs, gates, found, count: [found])
    line = build.build_cell(flop_recipe(), UNITS, tmp_path)
    assert line.startswith("hv_dfrbp_1: 28 devices, 14 columns, series order 4 of 4, order by exhaustive search (")
    assert "3 breaks" in line
    assert line.endswith(", 4 split gate columns, at most 4 signal nets across a slot")


def test_unwired_order_passes_the_turn(monkeypatch):
    calls = iter([None, 2, 1, 3, 3, 3, 3, 3])

    def choose(net, found, count=euler.CANDIDATES, rules=None):
        return rank.Choice(found, {}, 0, 1, next(calls))

    monkeypatch.setattr(rank, "choose", choose)
    assert build.arrange(gate("(A1 | A2) & (B1 | B2) & C1"), UNITS).choice.jumpers == 1


def test_unwired_orders_give_way_to_more_breaks(monkeypatch):
    """hv_a221oi_1's orders without a break all fail to wire, so one with a break is taken."""
    real = rank.choose

    def choose(net, found, count=euler.CANDIDATES, rules=None):
        if found.slot_breaks == 0:
            return rank.Choice(found, {}, 0, 1, None)
        return real(net, found, count, rules)

    monkeypatch.setattr(rank, "choose", choose)
    monkeypatch.setattr(build, "WIRED_ORDERS", 24)
    arranged = build.arrange(gate(A221OI), UNITS)
    assert arranged.choice.jumpers is not None
    assert arranged.choice.order.slot_breaks == 1


def fake_search(monkeypatch, breaks):
    """euler.search giving each series order in turn the next break count, without a search."""
    counts = iter(breaks)
    monkeypatch.setattr(euler, "search", lambda graphs, gates, limit=euler.SEARCH_LIMIT, split=False:
                        euler.Order([], "exhaustive", 0, next(counts), split=split))


@pytest.mark.parametrize("results,taken", [((None, None, 4), None), ((None, 4, 2), 4)])
def test_split_cells_stop_at_the_first_wired_order(monkeypatch, results, taken):
    calls = iter(results)

    def choose(net, found, count=euler.CANDIDATES, rules=None):
        return rank.Choice(found, {}, 0, 1, next(calls))

    fake_search(monkeypatch, [3, 3, 3, 3])
    monkeypatch.setattr(rank, "choose", choose)
    arranged = build.arrange(flop_recipe(), UNITS)
    assert arranged.choice.jumpers == taken


@pytest.mark.parametrize("limit,breaks", [(4, 3), (3, 4)])
def test_split_series_order_limit(monkeypatch, limit, breaks):
    monkeypatch.setattr(build, "SPLIT_SERIES_ORDERS", limit)
    fake_search(monkeypatch, [4, 4, 4, 3])
    monkeypatch.setattr(rank, "choose", lambda net, found, count=euler.CANDIDATES, rules=None:
                        rank.Choice(found, {}, 0, 1, 5))
    arranged = build.arrange(flop_recipe(), UNITS)
    assert arranged.total == 4
    assert arranged.choice.order.slot_breaks == breaks
