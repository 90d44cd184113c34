# ----------------------------------------------------------------------------
# test_route.py
# In-cell router and cell wiring
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from irstack.layout import draw, frame, route, stack
from irstack.layout import template

ROOT = Path(__file__).resolve().parents[1]
M1, M2 = route.METAL1, route.METAL2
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
    all_rules = template.load_rules()
    geometry = stack.Geometry(plan, stack.Rules(all_rules))
    wiring, _, pins = draw.wire(geometry, plan, all_rules)
    return wiring, pins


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


def test_metal2_crosses_a_wall(rules):
    router = route.Router(route.Grid(2400), rules, metal2=True)
    router.add("W", M1, wall(2))
    pads = [pad(0, 5), pad(4, 5)]
    for box in pads:
        router.add("X", M1, box)
    router.route("X", pads)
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
    router.add("W", M1, pad(0, 5, 80, 400))
    router.add("W", M1, pad(2, 5, 80, 400))
    router.route("A", [pad(1, 5, 130, 130)])
    with pytest.raises(route.RouteError, match="net A: pin holds 0 Via1 landings"):
        router.extend_pin("A")


@pytest.mark.parametrize("name", CELLS)
def test_every_pin_holds_two_landings(name):
    wiring, pins = wire_plan(name)
    for pin in pins:
        assert len(wiring.router.landings(pin)) >= 2, pin


@pytest.mark.parametrize("name", CELLS[:3])
def test_small_cells_need_metal1_only(name):
    wiring, _ = wire_plan(name)
    assert wiring.label.startswith("Metal1,")
    assert not wiring.nets(route.VIA1)
    for net in wiring.nets(M1):
        assert len(route.pieces(wiring.boxes(net))) == 1, net


def test_worked_gate_crosses_on_metal2():
    wiring, _ = wire_plan("hv_a21o1oi_1")
    assert wiring.label.startswith("Metal1 and Metal2")
    assert wiring.nets(route.VIA1)


def test_routes_repeat_exactly():
    first, _ = wire_plan("hv_a21o1oi_1")
    second, _ = wire_plan("hv_a21o1oi_1")
    for layer in (M1, M2, route.VIA1):
        shapes = [[(shape.net, shape.box) for shape in wiring.router.shapes[layer]] for wiring in (first, second)]
        assert shapes[0] == shapes[1]
    assert first.sites == second.sites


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
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "hv_nand2_1"


def test_draw_in_klayout_refuses_a_split_gate(tmp_path):
    plan = load("hv_nand2_1")
    plan["columns"][0]["p"]["gate"] = "B"
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    out = tmp_path / "out.gds"
    lines = error_lines(run_draw(path, out))
    assert all(line.startswith("hv_nand2_1:") for line in lines), lines
    assert "column 0" in lines[0]
    assert not out.exists()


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
