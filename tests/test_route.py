# ----------------------------------------------------------------------------
# test_route.py
# In-cell router and cell wiring
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from irstack.layout import draw, frame, route, stack
from irstack.layout import template
from irstack.network import network
from irstack.order import euler, plan as planner
from irstack.recipe import recipes

ROOT = Path(__file__).resolve().parents[1]
M1, M2, V1 = route.METAL1, route.METAL2, route.VIA1
CELLS = ["hv_inv_1", "hv_nand2_1", "hv_nor2_1", "hv_a21o1oi_1"]


@pytest.fixture(scope="module")
def rules():
    return route.Rules()


def load(name):
    with open(ROOT / "tests" / "cases" / f"plan_{name}.json") as handle:
        return json.load(handle)


def grid_point(column, row):
    return template.TRACK_X_OFFSET + template.TRACK_X * column, template.TRACK_Y_OFFSET + template.TRACK_Y * row


def pad(column, row, half_width=80, half_height=130):
    x, y = grid_point(column, row)
    return (x - half_width, y - half_height, x + half_width, y + half_height)


def wall(column, half_width=80):
    x, _ = grid_point(column, 0)
    return (x - half_width, 0, x + half_width, template.HEIGHT)


def wire_plan(name):
    plan = load(name)
    _, wiring, _, pins = route.wire_plan(plan, template.load_rules())
    return wiring, pins


def case_plans(name, count):
    """Plans of a case of tests/cases/expressions.toml from its first `count` candidate orders."""
    with open(ROOT / "tests" / "cases" / "expressions.toml", "rb") as handle:
        cases = tomllib.load(handle)
    units = recipes.load(ROOT / "cells" / "cells.toml").units
    built = network.build(recipes.recipe(name, cases[name]), units)
    graphs = {"n": built.nmos, "p": built.pmos}
    found = euler.search(graphs, built.inputs)
    return [planner.build(built, order) for order in euler.candidates(graphs, built.inputs, found, count)]


def case_plan(name):
    return case_plans(name, 1)[0]


def free_patch(router, column, row):
    """True where a Via1 with a Metal2 patch either way at the node keeps clear of the cell's Via1 and Metal2."""
    x, y = grid_point(column, row)
    rules = router.rules
    via = (x - rules.via_half, y - rules.via_half, x + rules.via_half, y + rules.via_half)
    if any(route.distance(via, shape.box) < rules.space[V1] for shape in router.shapes[V1]):
        return False
    patches = [(x - rules.end, y - rules.half_width, x + rules.end, y + rules.half_width),
               (x - rules.half_width, y - rules.end, x + rules.half_width, y + rules.end)]
    return any(all(route.distance(patch, shape.box) >= rules.space[M2] for shape in router.shapes[M2])
               for patch in patches)


# ----------------------------------------------------------------------------
# Box geometry
# ----------------------------------------------------------------------------


def test_covered_needs_every_part():
    boxes = [(0, 0, 100, 100), (100, 0, 200, 100)]
    assert route.covered((10, 10, 190, 90), boxes)
    assert not route.covered((10, 10, 201, 90), boxes)
    assert not route.covered((10, 10, 190, 90), [(0, 0, 100, 100), (101, 0, 200, 100)])


def test_union_area_counts_overlap_once():
    assert route.union_area([(0, 0, 100, 100), (50, 0, 150, 100)]) == 15000
    assert route.union_area([(50, 0, 150, 100), (0, 0, 100, 100)]) == 15000


def test_pieces_split_at_a_gap():
    boxes = [(0, 0, 100, 100), (100, 0, 200, 100), (201, 0, 300, 100)]
    assert [len(piece) for piece in route.pieces(boxes)] == [2, 1]


def test_corner_touch_is_not_a_join():
    assert route.joined((0, 0, 100, 100), (100, 50, 200, 150))
    assert not route.joined((0, 0, 100, 100), (100, 100, 200, 200))


# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("gap, clear", [(180, True), (179, False)])
def test_space_to_another_net(rules, gap, clear):
    router = route.Router(route.Grid(2400), rules)
    router.add("W", M1, (1000, 1000, 1160, 1500))
    assert router.clear("X", M1, (1160 + gap, 1000, 1400 + gap, 1210)) is clear


@pytest.mark.parametrize("gap, clear", [(220, True), (219, False)])
def test_space_to_a_rail(rules, gap, clear):
    router = route.Router(route.Grid(2400), rules)
    router.add("VSS", M1, (0, -220, 2400, 220), rules.wide_space[M1])
    assert router.clear("X", M1, (1000, 220 + gap, 1210, 640 + gap)) is clear


@pytest.mark.parametrize("left, clear", [(90, True), (89, False)])
def test_side_margin(rules, left, clear):
    router = route.Router(route.Grid(2400), rules)
    assert router.clear("X", M1, (left, 1000, left + 300, 1210)) is clear
    assert router.clear("X", M1, (2400 - left - 300, 1000, 2400 - left, 1210)) is clear


def test_notch_within_a_net(rules):
    router = route.Router(route.Grid(2400), rules)
    router.add("X", M1, (1000, 1000, 1160, 1200))
    assert not router.clear("X", M1, (1000, 1300, 1160, 1500))
    assert router.clear("X", M1, (1000, 1300, 1160, 1500), [(1000, 1150, 1160, 1350)])


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------


def test_router_joins_the_pads(rules):
    router = route.Router(route.Grid(2400), rules)
    pads = [pad(0, 1), pad(4, 9), pad(2, 5)]
    for box in pads:
        router.add("X", M1, box)
    router.route("X", pads)
    assert len(route.pieces(router.boxes("X"))) == 1


@pytest.mark.parametrize("start, near, far", [(2, 3, 0), (2, 1, 4)])
def test_search_takes_the_nearer_target(rules, start, near, far):
    router = route.Router(route.Grid(2400), rules)
    path = router.search("X", {(M1, start, 5)}, {(M1, near, 5), (M1, far, 5)})
    assert path[-1] == (M1, near, 5)


def test_unroutable_net_is_named(rules):
    router = route.Router(route.Grid(2400), rules)
    router.add("W", M1, wall(2))
    pads = [pad(0, 5), pad(4, 5)]
    for box in pads:
        router.add("X", M1, box)
    with pytest.raises(route.RouteError, match="net X: no path on Metal1") as caught:
        router.route("X", pads)
    assert caught.value.net == "X"


def over_wall(rules):
    """Net X routed from one side of a Metal1 wall to the other."""
    router = route.Router(route.Grid(2400), rules, metal2=True)
    router.add("W", M1, wall(2))
    pads = [pad(0, 5), pad(4, 5)]
    for box in pads:
        router.add("X", M1, box)
    router.route("X", pads)
    return router


def test_metal2_crosses_a_wall(rules):
    router = over_wall(rules)
    assert len(router.boxes("X", route.VIA1)) == 2
    assert router.boxes("X", M2)


def test_wire_cell_names_the_blocked_net(rules):
    grid = route.Grid(2400)
    fixed = [("W", M1, wall(2), None), ("W", M2, wall(2, 105), None)]
    pads = {"X": [pad(0, 5), pad(4, 5)]}
    fixed += [("X", M1, box, None) for box in pads["X"]]
    with pytest.raises(route.RouteError, match="Metal1 and Metal2") as caught:
        route.wire_cell(grid, rules, fixed, pads, {}, [], (160, 50))
    assert caught.value.net == "X"


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("end, landing", [(145, True), (144, False)])
def test_landing_needs_the_via_endcap(rules, end, landing):
    router = route.Router(route.Grid(2400), rules)
    x, y = grid_point(2, 5)
    router.add("X", M1, (x - end, y - 105, x + end, y + 105))
    assert ((2, 5) in router.landings("X")) is landing


def test_lone_poly_pad_grows_two_landings(rules):
    router = route.Router(route.Grid(2400), rules)
    router.add("A", M1, pad(1, 5, 130, 130))
    router.route("A", [pad(1, 5, 130, 130)])
    assert router.landings("A") == []
    router.extend_pin("A")
    assert len(router.landings("A")) >= 2


def test_boxed_in_pin_fails(rules):
    router = route.Router(route.Grid(2400), rules)
    router.add("A", M1, pad(1, 5, 130, 130))
    router.add("W", M1, pad(0, 5, 80, 1000))
    router.add("W", M1, pad(2, 5, 80, 1000))
    for row in (4, 6):
        x, y = grid_point(1, row)
        router.add("W", M1, (x - 560, y - 80, x + 560, y + 80))
    router.route("A", [pad(1, 5, 130, 130)])
    with pytest.raises(route.RouteError, match="net A: pin holds 0 Via1 landings"):
        router.extend_pin("A")


def test_pin_between_walls_grows_upwards(rules):
    # The gate columns of a dense cell leave a poly pad no room to either
    # side, so the pin must grow along its column.
    router = route.Router(route.Grid(2400), rules)
    router.add("A", M1, pad(1, 5, 130, 130))
    router.add("W", M1, pad(0, 5, 80, 400))
    router.add("W", M1, pad(2, 5, 80, 400))
    router.route("A", [pad(1, 5, 130, 130)])
    router.extend_pin("A")
    found = router.landings("A")
    assert len(found) >= 2
    assert {column for column, _ in found} == {1}


@pytest.mark.parametrize("gap, free", [(210, True), (209, False)])
def test_metal2_near_a_landing_takes_it(rules, gap, free):
    router = route.Router(route.Grid(2400), rules, metal2=True)
    x, y = grid_point(2, 5)
    router.add("A", M1, (x - 600, y - 105, x + 600, y + 105))
    assert (2, 5) in router.landings("A")
    # The nearest patch to a wire above is the one across the node.
    router.add("B", M2, (x - 300, y + 105 + gap, x + 300, y + 305 + gap))
    assert router.usable((2, 5)) is free
    assert ((2, 5) in router.free_landings("A")) is free


@pytest.mark.parametrize("gap, free", [(220, True), (219, False)])
def test_via_near_a_landing_takes_it(rules, gap, free):
    router = route.Router(route.Grid(2400), rules, metal2=True)
    x, y = grid_point(2, 5)
    half = rules.via_half
    router.add("B", V1, (x + half + gap, y - half, x + 3 * half + gap, y + half))
    assert router.usable((2, 5)) is free


def test_pin_under_a_jumper_grows_free_landings(rules):
    router = route.Router(route.Grid(2400), rules, metal2=True)
    x, y = grid_point(1, 5)
    pin = (x - 145, y - 105, x + 625, y + 105)
    router.add("A", M1, pin)
    router.route("A", [pin])
    assert router.landings("A") == [(1, 5), (2, 5)]
    router.add("B", M2, (x + 335, y - 100, x + 1500, y + 100))
    router.extend_pin("A")
    free = [node for node in router.landings("A") if free_patch(router, *node)]
    assert len(free) >= 2


@pytest.mark.parametrize("name", CELLS)
def test_every_pin_holds_two_landings(name):
    wiring, pins = wire_plan(name)
    for pin in pins:
        assert len(wiring.router.free_landings(pin)) >= 2, pin


@pytest.mark.parametrize("name", CELLS[:3])
def test_small_cells_need_metal1_only(name):
    wiring, _ = wire_plan(name)
    assert wiring.label.startswith("Metal1,")
    assert not wiring.nets(route.VIA1)
    for net in wiring.nets(M1):
        assert len(route.pieces(wiring.boxes(net))) == 1, net


def test_worked_gate_wires_on_metal1_with_held_contacts():
    plan = load("hv_a21o1oi_1")
    all_rules = template.load_rules()
    whole = stack.Geometry(plan, stack.Rules(all_rules))
    with pytest.raises(route.RouteError):
        route.wire_geometry(whole, plan, all_rules, (False,))
    geometry, wiring, _, _ = route.wire_plan(plan, all_rules)
    assert geometry.held
    assert wiring.layers() == [M1] and wiring.jumpers() == 0
    assert wiring.summary() == "wired on Metal1, 0 Metal2 jumpers, PMOS contact columns held to part of the band"


def test_routes_repeat_exactly():
    first, _ = wire_plan("hv_a21o1oi_1")
    second, _ = wire_plan("hv_a21o1oi_1")
    for layer in (M1, M2, route.VIA1):
        shapes = [[(shape.net, shape.box) for shape in wiring.router.shapes[layer]] for wiring in (first, second)]
        assert shapes[0] == shapes[1]
    assert first.sites == second.sites


# ----------------------------------------------------------------------------
# Jumpers
# ----------------------------------------------------------------------------


def test_jumpers_are_counted_by_metal2_piece(rules):
    router = over_wall(rules)
    wiring = route.Wiring(router, {}, "test")
    assert wiring.jumpers() == 1
    assert wiring.layers() == [M1, M2]
    assert wiring.summary() == "wired on Metal1 and Metal2, 1 Metal2 jumper"

    router.add("Z", M2, (0, 4000, 600, 4200))
    router.add("Z", M2, (1200, 4000, 1800, 4200))
    assert wiring.jumpers() == 3
    assert wiring.summary().endswith("3 Metal2 jumpers")


def test_metal1_wiring_has_no_jumper():
    wiring, _ = wire_plan("hv_nand2_1")
    assert wiring.jumpers() == 0
    assert wiring.summary() == "wired on Metal1, 0 Metal2 jumpers"


# ----------------------------------------------------------------------------
# Crossings that Metal1 cannot avoid
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("sequence, found", [
    ("abab", ("a", "b")),
    ("baba", ("b", "a")),
    ("abba", None),
    ("abcba", None),
    ("aabccb", None),
    ("abcac", ("a", "c")),
    ("acbcab", ("c", "b")),
    ("", None),
])
def test_alternation(sequence, found):
    assert route.alternation(list(sequence)) == found


def floor_pad(column):
    x, _ = grid_point(column, 0)
    return (x - 80, 440, x + 80, 700)


def roof_pad(column, top=4600):
    x, _ = grid_point(column, 0)
    return (x - 80, 2400, x + 80, top)


def test_nets_that_alternate_on_the_edge_must_cross(rules):
    grid = route.Grid(3360)
    pads = {"n1": [floor_pad(0), floor_pad(4)], "Y": [floor_pad(2), roof_pad(6)]}
    assert route.forced_crossing(grid, rules, pads) == ("n1", "Y")
    pads = {"n1": [floor_pad(0), floor_pad(2)], "Y": [floor_pad(4), roof_pad(6)]}
    assert route.forced_crossing(grid, rules, pads) is None


def test_supplies_are_the_edge_itself(rules):
    grid = route.Grid(3360)
    pads = {"n1": [floor_pad(0), floor_pad(4)], "VSS": [floor_pad(2)], "VDD": [roof_pad(2), roof_pad(6)]}
    assert route.forced_crossing(grid, rules, pads) is None


@pytest.mark.parametrize("top, edge", [(4125, False), (4126, True)])
def test_pad_with_a_free_track_above_is_inside(rules, top, edge):
    # A wire on the last row, 4.41 um, keeps M1.b to a pad top of 4.125 um.
    grid = route.Grid(3360)
    pads = {"n1": [floor_pad(2), floor_pad(6)], "Y": [floor_pad(4), roof_pad(4, top)]}
    assert (route.forced_crossing(grid, rules, pads) is not None) is edge


@pytest.mark.parametrize("name", ["hv_o21ai_1", "hv_maj3i_1", "hv_nest3_1"])
def test_no_crossing_is_claimed_where_metal1_wires(monkeypatch, name):
    all_rules = template.load_rules()
    wiring_rules = route.Rules(all_rules)
    real = route.forced_crossing
    monkeypatch.setattr(route, "forced_crossing", lambda grid, rules, pads: None)
    wired = 0
    for place, plan in enumerate(case_plans(name, 6)):
        for held in (False, True):
            geometry = stack.Geometry(plan, stack.Rules(all_rules), held=held)
            try:
                route.wire_geometry(geometry, plan, all_rules, (False,))
            except route.RouteError:
                continue
            wired += 1
            pads = {}
            for entry in geometry.pads:
                pads.setdefault(entry["net"], []).append(entry["box"])
            assert real(route.Grid(geometry.width), wiring_rules, pads) is None, (place, held)
    assert wired


def test_crossing_leaves_metal1_out():
    plan = case_plan("hv_o21ai_1")
    all_rules = template.load_rules()
    geometry = stack.Geometry(plan, stack.Rules(all_rules))
    with pytest.raises(route.RouteError, match="alternates with net .* along the edge"):
        route.wire_geometry(geometry, plan, all_rules, (False,))
    wiring, _, _ = route.wire_geometry(geometry, plan, all_rules)
    assert wiring.jumpers() == 1


# ----------------------------------------------------------------------------
# Held contact columns
# ----------------------------------------------------------------------------


def test_held_reach_leaves_two_rows_at_each_end_of_the_pmos_band():
    device_rules = stack.Rules()
    reach = stack.held_reach(device_rules)
    clearance = device_rules.wire_half + device_rules.metal1_space + device_rules.metal1_endcap
    top_contact = reach[None][1] - device_rules.cont_activ
    bottom_contact = reach["VDD"][0] + device_rules.cont_activ
    assert top_contact + clearance == grid_point(0, 9)[1]
    assert bottom_contact - clearance == grid_point(0, 7)[1]


def held_geometry(name, held):
    return stack.Geometry(case_plan(name), stack.Rules(), held=held)


def test_held_columns_free_the_rows_above_signals_and_below_vdd(rules):
    whole = held_geometry("hv_a21oi_1", False)
    held = held_geometry("hv_a21oi_1", True)
    assert held.contacts != whole.contacts
    router = route.Router(route.Grid(held.width), rules)
    for row_pad in held.pmos.pads:
        router.add(row_pad["net"], M1, row_pad["box"])
    for pad_entry in held.pmos.pads:
        centre = (pad_entry["box"][0] + pad_entry["box"][2]) / 2
        column = round((centre - template.TRACK_X_OFFSET) / template.TRACK_X)
        free_rows = (6, 7) if pad_entry["net"] == "VDD" else (9, 10)
        for row in free_rows + (8,):
            across = router.landing((M1, column, row))
            assert router.clear("other", M1, across) is (row != 8), (pad_entry["net"], row)


def test_short_device_keeps_its_whole_column(rules):
    plan = load("hv_nand2_1")
    whole = stack.Geometry(plan, stack.Rules())
    held = stack.Geometry(plan, stack.Rules(), held=True)
    assert held.contacts == whole.contacts


# ----------------------------------------------------------------------------
# Tries
# ----------------------------------------------------------------------------


def test_library_cells_keep_whole_columns_and_plain_tries():
    for name in CELLS[:3]:
        geometry, wiring, _, _ = route.wire_plan(load(name), template.load_rules())
        assert not geometry.held
        assert wiring.label == "Metal1, diffusion nets in plan order", name


def test_negotiation_finds_what_the_plain_tries_miss():
    plan = case_plan("hv_nand2_2")
    all_rules = template.load_rules()
    geometry = stack.Geometry(plan, stack.Rules(all_rules))
    wiring, _, pins = route.wire_geometry(geometry, plan, all_rules, (False,))
    assert wiring.label == "Metal1, negotiated"
    assert not wiring.nets(M2)
    for pin in pins:
        assert len(wiring.router.free_landings(pin)) >= 2


def test_negotiation_gives_up_where_the_nets_must_cross(rules):
    grid = route.Grid(2400)
    fixed = [("W", M1, wall(2), None)]
    pads = {"X": [pad(0, 5), pad(4, 5)], "W": [wall(2)]}
    fixed += [("X", M1, box, None) for box in pads["X"]]
    router, penalty = route.prepared(grid, rules, fixed, {}, False)
    with pytest.raises(route.RouteError, match="net X: no path on Metal1"):
        route.negotiate(router, penalty, ["X"], pads, {}, [], (160, 50))


@pytest.mark.parametrize("counts, kept", [
    ((2, 1, 3), "diffusion nets reversed"), ((1, 2, 3), "diffusion nets in plan order"),
    ((3, 3, 2), "negotiated"), ((2, 2, 2), "diffusion nets in plan order"),
])
def test_metal2_try_with_fewest_jumpers_is_kept(monkeypatch, counts, kept):
    plan = load("hv_nand2_1")
    all_rules = template.load_rules()
    geometry = stack.Geometry(plan, stack.Rules(all_rules))
    names = ("diffusion nets in plan order", "diffusion nets reversed", "negotiated")
    monkeypatch.setattr(route.Wiring, "jumpers", lambda self: dict(zip(names, counts))[self.label.split(", ")[1]])
    wiring, _, _ = route.wire_geometry(geometry, plan, all_rules, (True,))
    assert wiring.label == f"Metal1 and Metal2, {kept}"


def test_routes_repeat_exactly_with_metal2():
    plan = case_plan("hv_o211ai_1")
    first = route.wire_plan(plan, template.load_rules())[1]
    second = route.wire_plan(plan, template.load_rules())[1]
    assert first.jumpers() == 1
    for layer in (M1, M2, V1):
        shapes = [[(shape.net, shape.box) for shape in wiring.router.shapes[layer]] for wiring in (first, second)]
        assert shapes[0] == shapes[1]


def test_jumper_lands_on_metal1_at_both_ends():
    plan = case_plan("hv_o211ai_1")
    geometry, wiring, _, pins = route.wire_plan(plan, template.load_rules())
    for net in wiring.nets(M2):
        for piece in route.pieces(wiring.boxes(net, M2)):
            vias = [box for box in wiring.boxes(net, V1) if any(route.joined(box, part) for part in piece)]
            assert len(vias) == 2, net
            for via in vias:
                assert route.covered(via, wiring.boxes(net, M1)), net
    for pin in pins:
        assert len(wiring.router.free_landings(pin)) >= 2, pin


def test_unwired_plan_names_its_net():
    plan = case_plan("hv_o21ai_1")
    with pytest.raises(route.RouteError, match="alternates with net") as caught:
        route.wire_plan(plan, template.load_rules(), (False,))
    assert caught.value.net in ("n1", "Y")


# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------


def test_inverter_cell():
    layout = draw.build(load("hv_inv_1"))
    cell = layout.top_cell()
    layers = frame.layer_indices(layout)
    assert cell.name == "hv_inv_1"
    assert db.Region(cell.begin_shapes_rec(layers["prBoundary.boundary"])).bbox() == db.Box(0, 0, 1440, 5040)

    pins = db.Region(cell.begin_shapes_rec(layers["Metal1.pin"]))
    labels = {shape.text.string: shape.text.position() for shape in cell.shapes(layers["Metal1.text"]).each()}
    assert sorted(labels) == ["A", "VDD", "VSS", "Y"]
    for name, position in labels.items():
        assert pins.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).count() == 1, name


def test_plan_without_a_cell_name_fails():
    with pytest.raises(stack.PlanError, match="names no cell"):
        draw.build({"kind": "logic"})


def test_unknown_kind_fails():
    with pytest.raises(stack.PlanError, match="unknown cell kind 'nokit'"):
        draw.build({"cell": "hv_x", "kind": "nokit"})


def test_pin_on_no_device_fails():
    plan = load("hv_inv_1")
    plan["inputs"] = ["A", "B"]
    with pytest.raises(stack.PlanError, match="pin B is on no device"):
        draw.build(plan)


def run_draw(plan_path, out_path):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")
    run_folder = Path(out_path).parent / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=template.kit_klayout_dir(), TMPDIR=str(run_folder))
    command = [klayout, "-zz", "-r", str(ROOT / "irstack" / "layout" / "draw.py"),
               "-rd", f"plan={plan_path}", "-rd", f"out={out_path}"]
    return subprocess.run(command, env=env, capture_output=True, text=True)


def error_lines(run):
    lines = run.stderr.splitlines()
    assert run.returncode != 0
    assert lines, "a failed run wrote no error"
    return lines


def test_draw_in_klayout(tmp_path):
    out = tmp_path / "gds" / "hv_nand2_1.gds"
    run = run_draw(ROOT / "tests" / "cases" / "plan_hv_nand2_1.json", out)
    assert run.returncode == 0, run.stderr
    assert "hv_nand2_1: wired on Metal1, 0 Metal2 jumpers" in run.stdout.splitlines()
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "hv_nand2_1"


def test_draw_in_klayout_cuts_a_split_gate(tmp_path):
    plan = load("hv_nand2_1")
    plan["columns"][0]["p"]["gate"] = "B"
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    out = tmp_path / "out.gds"
    run = run_draw(path, out)
    assert run.returncode == 0, run.stderr

    layout = db.Layout()
    layout.read(str(out))
    numbers = template.load_layers()

    def region(name):
        found = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*numbers[name])))
        return found.merged()

    poly = region("GatPoly.drawing")
    assert poly.count() == 3
    assert (region("Cont.drawing") & poly).count() == 3
    column = stack.track_x(1)
    assert len([piece for piece in poly.each() if piece.bbox().left < column < piece.bbox().right]) == 2


def test_routing_error_starts_with_the_cell(tmp_path):
    plan = load("hv_inv_1")
    plan["cell"] = "hv_walled"
    plan["inputs"] = ["A", "B"]
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    lines = error_lines(run_draw(path, tmp_path / "out.gds"))
    assert lines == ["hv_walled: pin B is on no device"]


def test_missing_plan_is_named_by_its_file(tmp_path):
    lines = error_lines(run_draw(tmp_path / "hv_gone.json", tmp_path / "out.gds"))
    assert len(lines) == 1
    assert lines[0].startswith("hv_gone: ") and "No such file" in lines[0]


def test_garbled_plan_is_named_by_its_file(tmp_path):
    path = tmp_path / "hv_garbled.json"
    path.write_text('{"cell": "hv_garbled", "kind": ')
    lines = error_lines(run_draw(path, tmp_path / "out.gds"))
    assert len(lines) == 1 and lines[0].startswith("hv_garbled: ")


def test_unexpected_error_starts_with_the_cell(tmp_path):
    plan = load("hv_inv_1")
    plan["inputs"] = 5
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    lines = error_lines(run_draw(path, tmp_path / "out.gds"))
    assert all(line.startswith("hv_inv_1: ") for line in lines), lines
    assert "TypeError" in lines[-1]
