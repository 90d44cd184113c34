# ----------------------------------------------------------------------------
# draw.py
# Layout of one irstack HV cell from its plan
# ----------------------------------------------------------------------------

# Runs in KLayout's own Python, so it uses the standard library and
# klayout.db alone.

import json
import os
import sys
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from irstack.layout import frame, route, runs, stack  # noqa: E402
from irstack.layout import template  # noqa: E402

GENERATOR = "irstack/layout/draw.py"


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------


def wire(geometry, plan, rules):
    """Route the cell's nets over its track grid."""
    wiring_rules = route.Rules(rules)
    width = geometry.width
    half = template.RAIL_W // 2
    rails = {"VSS": (0, -half, width, half), "VDD": (0, template.HEIGHT - half, width, template.HEIGHT + half)}

    fixed = [(net, route.METAL1, box, wiring_rules.wide_space[route.METAL1]) for net, box in rails.items()]
    for net, box in geometry.straps:
        fixed.append((net, route.METAL1, box, None))
    pads = {}
    for pad in geometry.pads:
        fixed.append((pad["net"], route.METAL1, pad["box"], None))
        pads.setdefault(pad["net"], []).append(pad["box"])

    gates = {}
    for group in geometry.groups:
        gates.setdefault(group["net"], []).append(group["sites"])

    pins = list(plan.get("inputs", [])) + list(plan.get("outputs", []))
    for pin in pins:
        if pin not in pads and pin not in gates:
            raise stack.PlanError(f"{geometry.name}: pin {pin} is on no device")

    grid = route.Grid(width)
    wiring = route.wire_cell(grid, wiring_rules, fixed, pads, gates, pins,
                             (geometry.rules.cont, geometry.rules.metal1_endcap))
    return wiring, rails, pins


def region(boxes):
    merged = db.Region()
    for box in boxes:
        merged.insert(db.Box(*box))
    merged.merge()
    return merged


def draw_logic(layout, cell, plan, layers):
    rules = template.load_rules()
    geometry = stack.Geometry(plan, stack.Rules(rules))
    wiring, rails, pins = wire(geometry, plan, rules)
    frame.draw_frame(cell, layers, geometry.width)

    # devices
    contacts = list(geometry.contacts)
    for sites in wiring.sites.values():
        contacts.extend(stack.poly_contact(x, y, geometry.rules) for x, y in sites)
    cell.shapes(layers["Activ.drawing"]).insert(region(geometry.activ))
    cell.shapes(layers["GatPoly.drawing"]).insert(region(geometry.poly))
    for box in contacts:
        cell.shapes(layers["Cont.drawing"]).insert(db.Box(*box))

    # wiring
    rail_boxes = set(rails.values())
    for net in wiring.nets(route.METAL1):
        metal = region(box for box in wiring.boxes(net) if box not in rail_boxes)
        cell.shapes(layers["Metal1.drawing"]).insert(metal)
        if net in pins:
            cell.shapes(layers["Metal1.pin"]).insert(metal)
            column, row = wiring.router.landings(net)[0]
            frame.label(cell, layers, net, wiring.router.grid.x(column), wiring.router.grid.y(row))
    for net in wiring.nets(route.METAL2):
        cell.shapes(layers["Metal2.drawing"]).insert(region(wiring.boxes(net, route.METAL2)))
    for net in wiring.nets(route.VIA1):
        for box in wiring.boxes(net, route.VIA1):
            cell.shapes(layers["Via1.drawing"]).insert(db.Box(*box))
    return wiring


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def drawer(kind):
    if kind == "logic":
        return draw_logic
    if kind == "tap":
        from irstack.layout import tap
        return tap.draw
    if kind == "fill":
        from irstack.layout import fill
        return fill.draw
    raise stack.PlanError(f"unknown cell kind {kind!r}")


def build(plan):
    name = plan.get("cell") if isinstance(plan, dict) else None
    if not isinstance(name, str) or not name:
        raise stack.PlanError("the plan names no cell")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    drawer(plan.get("kind"))(layout, cell, plan, frame.layer_indices(layout))
    return layout


def cell_name(plan, plan_path):
    """The plan's cell, or the plan file's stem where the plan names none."""
    name = plan.get("cell") if isinstance(plan, dict) else None
    if isinstance(name, str) and name:
        return name
    return os.path.splitext(os.path.basename(plan_path))[0]


def write(layout, out_path):
    folder = os.path.dirname(out_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_libname = f"generated by {GENERATOR}"
    options.write_context_info = False
    layout.write(out_path, options)


def main(plan_path, out_path):
    """Draw one plan into a GDS file; returns the exit status."""
    plan = None
    try:
        with open(plan_path) as handle:
            plan = json.load(handle)
        write(build(plan), out_path)
        return 0
    except json.JSONDecodeError as error:
        lines = [f"{plan_path} is not a JSON plan ({error})"]
    except (stack.PlanError, route.RouteError, OSError, ValueError, RuntimeError) as error:
        lines = [str(error)]
    except Exception:
        lines = traceback.format_exc().splitlines()
    name = cell_name(plan, plan_path)
    for line in lines:
        sys.stderr.write(runs.named(name, line) + "\n")
    return 1


# KLayout passes -rd values as globals.
if "plan" in globals() and "out" in globals():
    status = main(globals()["plan"], globals()["out"])
    if status:
        sys.exit(status)
elif __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: draw.py PLAN.json OUT.gds")
    sys.exit(main(sys.argv[1], sys.argv[2]))
