# ----------------------------------------------------------------------------
# test_layout_pcell.py
# Diffusion stacks against the kit's HV device PCells
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

import built_views
from irstack.layout import stack, template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PCELLS = {"n": "nmosHV", "p": "pmosHV"}

# ----------------------------------------------------------------------------
# KLayout runs
# ----------------------------------------------------------------------------

# Runs inside KLayout, where the PCell libraries exist. Each case draws one
# device with the generator and with the kit's PCell and writes both sets of
# merged shapes, moved so that each Activ starts at the origin.
SCRIPT = """
import json
import sys
sys.path.insert(0, root)

import klayout.db as db
from irstack.layout import stack, template

def placed(region, origin):
    return sorted(str(polygon) for polygon in region.merged().moved(-origin.left, -origin.bottom).each())

def boxes(items):
    region = db.Region()
    for item in items:
        region.insert(db.Box(*item))
    return region

layout = db.Layout()
layout.dbu = 0.001
numbers = template.load_layers()
rules = stack.Rules()
results = []
for case in json.loads(cases):
    pcell = layout.create_cell(case["pcell"], library, {"w": case["pcell_w"], "l": "0.45u", "ng": "1"})
    if pcell is None:
        sys.stderr.write("no PCell " + case["pcell"] + " in library " + library + "\\n")
        sys.exit(3)
    up = case["pcell"] == "nmosHV"
    device = stack.Device("G", template.nm(case["w"]), "m0")
    slots = [{"net": "S", "contact": True}, {"net": "D", "contact": True}]
    x = template.TRACK_X_OFFSET + template.TRACK_X
    row = stack.Row("test", [device], slots, [x], template.N_BAND[0] if up else template.P_BAND[1], up, rules)

    drawn = {"Activ": boxes(row.activ), "GatPoly": boxes(row.poly()), "Cont": boxes(row.contacts)}
    kit = {name: db.Region(pcell.begin_shapes_rec(layout.layer(*numbers[name + ".drawing"]))) for name in drawn}
    result = {"case": case}
    for name in drawn:
        result[name] = {"generator": placed(drawn[name], drawn["Activ"].bbox()),
                        "kit": placed(kit[name], kit["Activ"].bbox())}
    results.append(result)

with open(out, "w") as handle:
    json.dump(results, handle)
"""


def load_generator():
    spec = importlib.util.spec_from_file_location("generate", CASES / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def finger_widths(plan):
    return {(PCELLS[row], column[row]["w"]) for column in plan.get("columns", []) for row in PCELLS}


def drawn_widths():
    """(PCell, finger width in um) of every finger in the plans of the library in build/ and the test cells."""
    found = set()
    with tempfile.TemporaryDirectory() as folder:
        for cell in load_generator().build_all(folder, built=built_views.networks()):
            found |= finger_widths(json.loads((Path(folder) / "plan" / f"{cell}.json").read_text()))
    return found


def limit_widths():
    """The kit's least finger and the widest finger of each band, in um."""
    bands = {"n": template.N_BAND, "p": template.P_BAND}
    least = {(pcell, template.least_width(pcell) / 1000) for pcell in PCELLS.values()}
    return least | {(PCELLS[row], (top - bottom) / 1000) for row, (bottom, top) in bands.items()}


DEVICES = sorted(drawn_widths() | limit_widths())


def run_pcells(folder, cases, library="SG13_dev"):
    """Draw the cases in KLayout; fails the calling test when KLayout or the PCells are missing."""
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH")

    # The kit's PCell loader writes a fixed file name in the temporary folder,
    # so each run gets a folder of its own.
    run_folder = folder / "run"
    run_folder.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=template.kit_klayout_dir(), TMPDIR=str(run_folder))
    script = folder / "pcells.py"
    script.write_text(SCRIPT)
    out = folder / "pcells.json"
    command = [klayout, "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"out={out}",
               "-rd", f"library={library}", "-rd", f"cases={json.dumps(cases)}"]
    run = subprocess.run(command, env=env, capture_output=True, text=True)
    if run.returncode != 0 or not out.is_file():
        pytest.fail(f"KLayout run failed ({run.returncode}): {run.stderr.strip()[-600:]}")
    return json.loads(out.read_text())


def case(pcell, width, pcell_width=None):
    return {"pcell": pcell, "w": width, "pcell_w": f"{pcell_width or width}u"}


@pytest.fixture(scope="module")
def pcell_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pcells")
    return run_pcells(folder, [case(pcell, width) for pcell, width in DEVICES])


# ----------------------------------------------------------------------------
# Generator against PCell
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("index", range(len(DEVICES)), ids=[f"{p}-{w}" for p, w in DEVICES])
@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont"])
def test_stack_equals_pcell(pcell_results, index, layer):
    result = pcell_results[index]
    assert result[layer]["kit"], f"the PCell drew no {layer}"
    assert result[layer]["generator"] == result[layer]["kit"]


def test_every_fixture_width_is_compared():
    assert {pcell for pcell, _ in DEVICES} == set(PCELLS.values())
    for path in sorted(CASES.glob("plan_*.json")):
        assert finger_widths(json.loads(path.read_text())) <= set(DEVICES), path.name


def test_comparison_sees_a_wider_pcell(tmp_path):
    result = run_pcells(tmp_path, [case("nmosHV", 0.3, 0.31)])[0]
    assert result["Activ"]["generator"] != result["Activ"]["kit"]


def test_missing_pcell_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="nokit"):
        run_pcells(tmp_path, [case("nmosHV", 0.3)], library="nokit")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="klayout is not on PATH"):
        run_pcells(tmp_path, [case("nmosHV", 0.3)])


# ----------------------------------------------------------------------------
# Contact columns
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def rules():
    return stack.Rules()


@pytest.mark.parametrize("height, offsets", [
    (299, []),
    (300, [70]),
    (639, [235]),
    (640, [70, 410]),
    (1170, [70, 505, 940]),
    (1550, [70, 485, 900, 1320]),
])
def test_contact_count_limits(rules, height, offsets):
    assert stack.contact_offsets(height, rules) == offsets


def test_diffusion_without_room_for_a_contact_fails(rules):
    slots = [{"net": "S", "contact": True}, {"net": "D", "contact": True}]
    with pytest.raises(stack.PlanError, match="holds no contact"):
        stack.Row("test", [stack.Device("G", 290, "m0")], slots, [720], 420, True, rules)


# ----------------------------------------------------------------------------
# Stepped diffusion
# ----------------------------------------------------------------------------


def two_gates(rules, left, right, up=True):
    devices = [stack.Device("A", left, "m0"), stack.Device("B", right, "m1")]
    slots = [{"net": "S", "contact": True}, {"net": "X", "contact": True}, {"net": "D", "contact": True}]
    return stack.Row("test", devices, slots, [720, 1680], 420 if up else 4620, up, rules)


@pytest.mark.parametrize("left, right", [(300, 780), (780, 300)])
@pytest.mark.parametrize("up", [True, False])
def test_step_keeps_gat_d_from_the_narrow_gate(rules, left, right, up):
    row = two_gates(rules, left, right, up)
    narrow_x = 720 if left < right else 1680
    half = rules.gate_length // 2
    wide = [box for box in row.activ if box[3] - box[1] == 780 and box[0] > 720 and box[2] < 1680]
    assert len(wide) == 1
    near_edge = wide[0][0] if narrow_x == 720 else wide[0][2]
    assert abs(near_edge - narrow_x) == half + rules.poly_activ


@pytest.mark.parametrize("left, right", [(300, 780), (780, 300)])
def test_step_gates_stay_rectangles(rules, left, right):
    row = two_gates(rules, left, right)
    assert [box[3] - box[1] for box in row.channels.values()] == [left, right]
    middle = [pad for pad in row.pads if pad["net"] == "X"]
    assert len(middle) == 1
    assert len([box for box in row.contacts if box[0] == 1200 - rules.cont // 2]) == 2


def test_pmos_grows_down_from_its_edge(rules):
    row = two_gates(rules, 300, 780, up=False)
    assert max(box[3] for box in row.activ) == 4620
    assert min(box[1] for box in row.activ) == 4620 - 780


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------


def load(name):
    with open(CASES / f"plan_{name}.json") as handle:
        return json.load(handle)


@pytest.mark.parametrize("name, sites", [("hv_inv_1", 3), ("hv_nand2_1", 5), ("hv_nor2_1", 5), ("hv_a21o1oi_1", 9)])
def test_cell_widths(rules, name, sites):
    assert stack.Geometry(load(name), rules).width == sites * template.SITE_W


def test_break_opens_two_tracks(rules):
    plan = load("hv_nand2_1")
    plan["slots"]["n"][1] = {"break": ["n1", "n2"]}
    geometry = stack.Geometry(plan, rules)
    assert geometry.tracks == [1, 5]
    assert geometry.width == 7 * template.TRACK_X


def split_nand2(rules):
    plan = load("hv_nand2_1")
    plan["columns"][1]["p"]["gate"] = "C"
    return stack.Geometry(plan, rules)


def test_split_column_cuts_the_poly(rules):
    geometry = split_nand2(rules)
    x = geometry.xs[1]
    pieces = sorted(box[1:4:2] for box in geometry.poly if box[0] < x < box[2])
    assert len(pieces) == 2
    (bottom, lower_top), (upper_bottom, top) = pieces
    assert upper_bottom - lower_top == rules.poly_space
    assert (bottom, top) == (template.N_BAND[0] - rules.poly_endcap, template.P_BAND[1] + rules.poly_endcap)

    # each half takes its own poly contact, enclosed by its poly piece
    sides = {group["side"]: group for group in geometry.groups if "side" in group}
    assert (sides["n"]["net"], sides["p"]["net"]) == ("B", "C")
    (_, low), = sides["n"]["sites"]
    (_, high), = sides["p"]["sites"]
    assert low + geometry.cut_reach == lower_top and high - geometry.cut_reach == upper_bottom

    # the Metal1 pad over each contact still covers a track row
    pad = rules.cont // 2 + rules.metal1_endcap
    rows = [template.TRACK_Y_OFFSET + template.TRACK_Y * row for row in range(template.TRACKS)]
    assert any(abs(row - low) <= pad for row in rows) and any(abs(row - high) <= pad for row in rows)
    assert geometry.groups[0] == {"net": "A", "columns": [0], "sites": geometry.groups[0]["sites"]}


def test_whole_columns_keep_whole_poly(rules):
    geometry = stack.Geometry(load("hv_nand2_1"), rules)
    assert geometry.cut is None and not any(geometry.split)
    assert all("side" not in group for group in geometry.groups)


@pytest.mark.parametrize("space, fits", [(380, True), (390, False)])
def test_cut_needs_room_in_the_gap(space, fits):
    rules = stack.Rules()
    rules.poly_space = space
    if fits:
        geometry = split_nand2(rules)
        assert geometry.cut["p"] - geometry.cut["n"] == 2 * geometry.cut_reach + space
    else:
        with pytest.raises(stack.PlanError, match="no room to cut the poly"):
            split_nand2(rules)


def test_one_sided_column_is_refused(rules):
    plan = load("hv_inv_1")
    plan["columns"][0]["p"] = None
    with pytest.raises(stack.PlanError, match="column 0 holds one device"):
        stack.Geometry(plan, rules)


@pytest.mark.parametrize("device, message", [("A", "not a device"), ({"gate": "A"}, "needs a gate and a width"),
                                             ({"gate": "A", "w": "wide"}, "needs a gate and a width")])
def test_garbled_device_is_refused(rules, device, message):
    plan = load("hv_inv_1")
    plan["columns"][0]["n"] = device
    if isinstance(device, dict):
        plan["columns"][0]["p"]["gate"] = device["gate"]
    with pytest.raises(stack.PlanError, match=message):
        stack.Geometry(plan, rules)


def test_slot_count_must_match(rules):
    plan = load("hv_nand2_1")
    plan["slots"]["p"].pop()
    with pytest.raises(stack.PlanError, match="need 3 slots"):
        stack.Geometry(plan, rules)


def test_null_slot_beside_a_device_is_refused(rules):
    plan = load("hv_inv_1")
    plan["slots"]["n"][0] = None
    with pytest.raises(stack.PlanError, match="slot 0: a device next to it needs diffusion"):
        stack.Geometry(plan, rules)


def test_garbled_slot_is_refused(rules):
    plan = load("hv_inv_1")
    plan["slots"]["p"][1] = {"net": "Y"}
    with pytest.raises(stack.PlanError, match="contact flag"):
        stack.Geometry(plan, rules)


@pytest.mark.parametrize("extra, fits", [(0, True), (10, False)])
def test_nmos_band_limit(rules, extra, fits):
    plan = load("hv_inv_1")
    plan["columns"][0]["n"]["w"] = (template.N_BAND[1] - template.N_BAND[0] + extra) / 1000
    if fits:
        stack.Geometry(plan, rules)
    else:
        with pytest.raises(stack.PlanError, match="leaves the band"):
            stack.Geometry(plan, rules)


def test_vdd_in_the_nmos_row_is_refused(rules):
    plan = load("hv_inv_1")
    plan["slots"]["n"][0]["net"] = "VDD"
    with pytest.raises(stack.PlanError, match="VDD cannot be strapped"):
        stack.Geometry(plan, rules)


def test_contact_rows_middle_first(rules):
    geometry = stack.Geometry(load("hv_inv_1"), rules)
    assert geometry.contact_rows == [1890, 1470, 2310]


def doubled_nand2():
    """hv_nand2_1 drawn as a drive-2 NAND, gates A B B A."""
    plan = load("hv_nand2_1")
    first, second = plan["columns"]
    plan["columns"] = [first, second, second, first]
    slots = plan["slots"]
    slots["n"] = [slots["n"][0], slots["n"][1], slots["n"][2], dict(slots["n"][1]), dict(slots["n"][0])]
    slots["p"] = [slots["p"][0], slots["p"][1], slots["p"][2], dict(slots["p"][1]), dict(slots["p"][0])]
    return plan


def test_adjacent_gates_of_one_net_share_a_poly_bar(rules):
    geometry = stack.Geometry(doubled_nand2(), rules)
    assert [(group["net"], group["columns"]) for group in geometry.groups] == [("A", [0]), ("B", [1, 2]), ("A", [3])]
    bars = [box for box in geometry.poly if box[2] - box[0] > rules.gate_length]
    assert [(box[0], box[2]) for box in bars] == [(1680, 2640)]


@pytest.mark.parametrize("margin, fits", [(155, True), (156, False)])
def test_activ_side_margin_limit(rules, monkeypatch, margin, fits):
    monkeypatch.setattr(template, "ACTIV_MARGIN", margin)
    if fits:
        stack.Geometry(load("hv_inv_1"), rules)
    else:
        with pytest.raises(stack.PlanError, match="Activ comes nearer than 156 nm"):
            stack.Geometry(load("hv_inv_1"), rules)
