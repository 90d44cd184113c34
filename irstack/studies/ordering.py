# ----------------------------------------------------------------------------
# ordering.py
# Input order study: measured delays beside Elmore estimates
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from irstack.characterise import arcs, measure, ngspice, pool, timing
from irstack.characterise.balance import BenchError, load_corner

REPO = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).with_name("ordering.toml")
LIMITS = REPO / "signoff" / "irstack_hv.limits.toml"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")

ORDERS = ("out", "rail")     # late input nearest the output, nearest the rail
SWEEP_POINTS = 21            # on-resistance sweep over half the swing
ROWS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class StudyError(RuntimeError):
    """A study file, netlist or run that cannot give a figure."""


# ----------------------------------------------------------------------------
# Study file
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Entry:
    cell: str
    recipes: str
    late: str
    sides: tuple             # ((pin, level), ...)


@dataclass
class Study:
    slew: float              # ns
    load: float              # pF at drive 1
    point: tuple             # grid index of slew and load
    entries: list


def grid_index(values, value, name):
    for index, candidate in enumerate(values):
        if math.isclose(candidate, value, rel_tol=1e-9):
            return index
    raise StudyError(f"{name} {value} is not a point of the characterisation grid {list(values)}")


def load(path=STUDY):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    unknown = sorted(set(table) - {"slew", "load", "cell"})
    if unknown:
        raise StudyError(f"{path}: unknown key {unknown[0]}")
    try:
        slew, load_pf = float(table["slew"]), float(table["load"])
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"{path} needs a slew and a load as numbers") from None
    point = (grid_index(timing.SLEWS, slew, "slew"), grid_index(timing.LOADS, load_pf, "load"))

    entries = []
    for item in table.get("cell", []):
        if not isinstance(item, dict) or set(item) != {"name", "recipes", "late", "sides"}:
            raise StudyError(f"{path}: each [[cell]] holds name, recipes, late and sides, not {item!r}")
        sides = item["sides"]
        if not isinstance(sides, dict) or any(level not in (0, 1) or isinstance(level, bool) for level in sides.values()):
            raise StudyError(f"{path}: {item['name']} needs sides as pin = 0 or 1")
        entries.append(Entry(str(item["name"]), str(item["recipes"]), str(item["late"]), tuple(sides.items())))
    if not entries:
        raise StudyError(f"{path} lists no cell")
    names = [entry.cell for entry in entries]
    if len(set(names)) != len(names):
        raise StudyError(f"{path} lists a cell twice")
    return Study(slew, load_pf, point, entries)


# ----------------------------------------------------------------------------
# Both orders as recipes
# ----------------------------------------------------------------------------


def variant(cell, order):
    return f"{cell}_{order}"


def source_recipe(entry, repo=REPO):
    path = repo / entry.recipes
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    if entry.cell not in table:
        raise StudyError(f"{entry.cell} has no recipe in {entry.recipes}")
    recipe = dict(table[entry.cell])
    if "pulldown" not in recipe or "stages" in recipe:
        raise StudyError(f"{entry.cell}: the study takes single-stage gates only")
    inputs = recipe.get("inputs", [])
    if entry.late not in inputs:
        raise StudyError(f"{entry.cell}: the late input {entry.late} is not an input")
    if sorted(pin for pin, _ in entry.sides) != sorted(pin for pin in inputs if pin != entry.late):
        raise StudyError(f"{entry.cell}: sides must give a level to every input but {entry.late}")
    return recipe


def variants(study, repo=REPO):
    """Recipe entries of both orders of every study cell, by name.

    The other inputs keep their written order and arrive before the late
    one (out) or after it (rail), so that only the late input moves.
    """
    found = {}
    for entry in study.entries:
        recipe = source_recipe(entry, repo)
        others = [pin for pin in recipe["inputs"] if pin != entry.late]
        found[variant(entry.cell, "out")] = {**recipe, "arrival": [*others, entry.late]}
        found[variant(entry.cell, "rail")] = {**recipe, "arrival": [entry.late, *others]}
    return found


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, str, list)):
        return json.dumps(value)
    raise StudyError(f"a recipe value {value!r} cannot be written")


def recipes_text(found):
    lines = ["# Generated by irstack.studies.ordering from irstack/studies/ordering.toml, do not edit.", ""]
    for name, recipe in found.items():
        lines.append(f"[{name}]")
        width = max(len(key) for key in recipe)
        lines += [f"{key:<{width}} = {toml_value(value)}" for key, value in recipe.items()]
        lines.append("")
    return "\n".join(lines)


def config_text(names, out):
    """signoff configuration that extracts the study's cells."""
    cells = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        "# Generated by irstack.studies.ordering, do not edit.",
        'include = "signoff/irstack_hv.limits.toml"',
        'name    = "ordering"',
        "",
        "[library]",
        f"cells     = [{cells}, \"hv_tap\"]",
        f'layout    = "{out}/gds/{{cell}}.gds"',
        f'schematic = "{out}/spice/{{cell}}.spice"',
        f'lef       = ["{out}/lef/{{cell}}.lef", "build/lef/irstack_hv_site.lef"]',
        f'verilog   = ""',
        'tap       = "hv_tap"',
        'joined    = ["VDD", "VSS"]',
        "",
        "[[cell]]",
        'name      = "hv_tap"',
        'layout    = "build/gds/hv_tap.gds"',
        'schematic = "cells/spice/hv_tap.spice"',
        'lef       = ["build/lef/hv_tap.lef", "build/lef/irstack_hv_site.lef"]',
        "",
    ])


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise StudyError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    nodes: tuple             # drain, gate, source, bulk
    model: str
    params: str

    @property
    def row(self):
        return ROWS[self.model]


def read_netlist(path, cell):
    """Devices and capacitors (a, b, farads) of one .subckt of a flat netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    devices, capacitors, inside, seen = [], [], False, False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or nodes[4] not in ROWS:
                raise StudyError(f"{path}: {words[0]} is not an HV MOS device: {line.strip()!r}")
            devices.append(Device(words[0], tuple(nodes[:4]), nodes[4],
                                  " ".join(word for word in words[1:] if "=" in word)))
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise StudyError(f"{path}: cannot read the capacitor {line.strip()!r}")
            capacitors.append((words[1], words[2], spice_number(words[3])))
        elif inside:
            raise StudyError(f"{path}: unexpected line in {cell}: {line.strip()!r}")
    if not seen:
        raise StudyError(f"{path} has no .subckt {cell}")
    if not devices:
        raise StudyError(f"{path} has no devices in {cell}")
    return devices, capacitors


# ----------------------------------------------------------------------------
# Measured delay
# ----------------------------------------------------------------------------


def sensitised(network, late, sides):
    """The characteriser's side state of the late input with the given side levels."""
    output = network["outputs"][0]
    wanted = {pin: bool(level) for pin, level in sides}
    for state in arcs.side_states(network, late, output):
        if dict(state.sides) == wanted:
            return state
    raise StudyError(f"{network['cell']}: {late} does not switch {output} with "
                     f"{arcs.when_text(wanted) or 'no side input'}")


def delays(cell, state, corner, models, netlist, folder, kit, network, point):
    """Delay in ns from the late input to the output at one grid point, by output edge."""
    ports = ngspice.subckt_ports(netlist, cell)
    found = {}
    for input_rising, edge in timing.EDGES:
        grid = [item for item in timing.points(state, ports, network["inputs"], network["outputs"], 1, input_rising)
                if item["grid"] == point]
        run = f"delay_{edge}"
        text, vectors = timing.deck(cell, state, corner, models, netlist, f"{run}.txt", grid, input_rising)
        ngspice.run(text, folder, run, kit)
        time, waves = ngspice.read_table(Path(folder) / f"{run}.txt", vectors)
        (output_edge, figures), = timing.measure_point(time, waves, grid[0], corner["vdd"], state.sense,
                                                        input_rising).items()
        found[output_edge] = figures["delay"]
    return found


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

# PSP gives its operating-point quantities for the terminals as it uses
# them, which are the drain and source exchanged where sdint is -1.
TERMINAL_CAPACITANCES = {"drain": ("cdd", "cgdol", "cjd"), "source": ("css", "cgsol", "cjs")}


def edge_levels(state, input_rising):
    sides = {pin: bool(level) for pin, level in state.sides}
    return {"initial": {**sides, state.pin: not input_rising}, "final": {**sides, state.pin: input_rising}}


def probe(instance, device, quantity):
    return f"@n.{instance}.{device.name.lower()}.n{device.model}[{quantity}]"


def op_states(cell, state, ports, devices, nets, output, input_rising):
    """Instances of the two operating points of an edge, the values to print, and what each holds."""
    levels = edge_levels(state, input_rising)
    states, lets, names = [], [], {}
    for name, level in levels.items():
        nodes, sources = [], []
        for port in ports:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("0")
            elif port == output:
                nodes.append(f"{port.lower()}_{name}")
            elif port in level:
                nodes.append(f"{port.lower()}_{name}")
                sources.append((f"v{port.lower()}_{name}", nodes[-1], level[port]))
            else:
                raise StudyError(f"port {port} of {cell} is neither an input, the output nor a supply")
        states.append({"name": name, "when": arcs.when_text(level), "sources": sources, "nodes": nodes,
                       "output": f"{output.lower()}_{name}", "high": None})
        for net in nets:
            vector = f"v({output.lower()}_{name})" if net == output else f"v(x{name}.{net.lower()})"
            key = f"v_{name}_{len(lets)}"
            lets.append((key, vector))
            names[key] = ("voltage", name, net)
        for device in devices:
            for quantity in ("sdint", *TERMINAL_CAPACITANCES["drain"], *TERMINAL_CAPACITANCES["source"]):
                key = f"q_{name}_{len(lets)}"
                lets.append((key, probe(f"x{name}", device, quantity)))
                names[key] = (quantity, name, device.name)
    return states, lets, names


def operating_points(cell, state, corner, models, netlist, folder, kit, network, input_rising, load_pf):
    """Node voltages (V) and node capacitances (F) before and after one input edge.

    A node's capacitance is its extracted wiring, the load on the output,
    and each device terminal's junction, overlap and intrinsic capacitance
    at the operating point, taken as the mean of the two states.
    """
    ports = ngspice.subckt_ports(netlist, cell)
    devices, capacitors = read_netlist(netlist, cell)
    output = network["outputs"][0]
    nets = sorted({node for device in devices for node in device.nodes[0:3:2]} - set(SUPPLIES) - set(network["inputs"]))
    if output not in nets:
        raise StudyError(f"{netlist}: no device drives {output}")
    states, lets, names = op_states(cell, state, ports, devices, nets, output, input_rising)
    settled = {name: arcs.evaluate(network, level)[output] for name, level in edge_levels(state, input_rising).items()}
    for item in states:
        item["high"] = settled[item["name"]]
    text = ngspice.render("ordering_op.sp.j2", cell=cell, pin=state.pin,
                          edge="rising" if input_rising else "falling", corner=corner, model_dir=str(models),
                          netlist=str(Path(netlist).resolve()), states=states, lets=lets, load=f"{load_pf:g}")
    stdout, _ = ngspice.run(text, folder, f"op_{'rise' if input_rising else 'fall'}", kit)
    values = ngspice.read_prints(stdout, [key for key, _ in lets])

    voltages = {name: {} for name in ("initial", "final")}
    quantities = {name: {} for name in ("initial", "final")}
    for key, (kind, name, subject) in names.items():
        value = values[key.lower()]
        if kind == "voltage":
            voltages[name][subject] = value
        else:
            quantities[name].setdefault(subject, {})[kind] = value

    wiring = {net: sum(value for a, b, value in capacitors if net in (a, b)) for net in nets}
    capacitance = {}
    for net in nets:
        total = 0.0
        for name in ("initial", "final"):
            held = wiring[net] + (load_pf * 1e-12 if net == output else 0.0)
            for device in devices:
                figures = quantities[name][device.name]
                swapped = figures["sdint"] < 0
                for terminal, node in (("drain", device.nodes[0]), ("source", device.nodes[2])):
                    if node != net:
                        continue
                    inner = {"drain": "source", "source": "drain"}[terminal] if swapped else terminal
                    held += sum(figures[quantity] for quantity in TERMINAL_CAPACITANCES[inner])
            total += held
        capacitance[net] = total / 2
    return voltages, capacitance, devices


# ----------------------------------------------------------------------------
# On-resistance
# ----------------------------------------------------------------------------


def sweep_values(vdd, row):
    """Start, stop and step of the drain sweep over half the swing."""
    start, stop = (vdd / 2, vdd) if row == "n" else (0.0, vdd / 2)
    return start, stop, (stop - start) / (SWEEP_POINTS - 1)


def equivalent_resistance(across, current):
    """R_eq = 2 / VDD times the integral of V / I over V from VDD/2 to VDD."""
    order = numpy.argsort(across)
    across, current = across[order], numpy.abs(current[order])
    if numpy.any(current <= 0):
        raise StudyError("a device conducts no current in its on-resistance sweep")
    return float(numpy.trapezoid(across / current, across) / (across[-1] - across[0]))


def on_resistances(cell, corner, models, devices, folder, kit):
    """Equivalent on-resistance (ohm) of each device, gate fully on and source at its rail."""
    vdd = corner["vdd"]
    entries, meters = [], {"n": [], "p": []}
    for index, device in enumerate(devices):
        meter = f"vm{index}"
        drain = f"d{index}"
        gate, rail = ("vdd", "0") if device.row == "n" else ("0", "vdd")
        line = f"x{device.name.lower()} {drain} {gate} {rail} {rail} {device.model} {device.params}"
        entries.append({"name": device.name, "meter": meter, "sweep": f"sweep_{device.row}", "drain": drain,
                        "line": line})
        meters[device.row].append(f"i({meter})")
    present = [row for row in ("n", "p") if meters[row]]
    if present != ["n", "p"]:
        raise StudyError(f"{cell} needs both NMOS and PMOS devices for its sweeps")
    sweeps = {row: [f"{value:.6g}" for value in sweep_values(vdd, row)] for row in ("n", "p")}
    data = {row: f"sweep_{row}.txt" for row in ("n", "p")}
    text = ngspice.render("on_resistance.sp.j2", cell=cell, corner=corner, model_dir=str(models),
                          devices=entries, sweeps=sweeps, data=data, meters=meters)
    ngspice.run(text, folder, "on_resistance", kit)

    found = {}
    for row in ("n", "p"):
        swept, columns = ngspice.read_table(Path(folder) / data[row], meters[row], scale="v-sweep")
        across = swept if row == "n" else vdd - swept
        held = [device for device in devices if device.row == row]
        for device, meter in zip(held, meters[row]):
            found[device.name] = equivalent_resistance(across, columns[meter])
    return found


# ----------------------------------------------------------------------------
# Elmore estimate
# ----------------------------------------------------------------------------


def conducting(devices, levels):
    """Devices whose gate turns them on at the given input levels."""
    found = []
    for device in devices:
        gate = device.nodes[1]
        if gate not in levels:
            raise StudyError(f"{device.name} has its gate on {gate}, which is not an input")
        if levels[gate] == (device.row == "n"):
            found.append(device)
    return found


def elmore(output, rail, resistors, capacitance, weights):
    """Elmore delay (s) of the output towards a rail through an RC network, and each node's terms.

    resistors are (a, b, ohm). Every node that the conducting devices join
    to the rail counts with its transfer resistance to the output, its
    capacitance and its weight (its swing over the output's). ln 2 turns
    the time constant into a 50 % delay.
    """
    joined = {rail}
    grown = True
    while grown:
        grown = False
        for a, b, _ in resistors:
            if (a in joined) != (b in joined):
                joined |= {a, b}
                grown = True
    if output not in joined:
        raise StudyError(f"{output} has no conducting path to {rail}")
    other = [supply for supply in SUPPLIES if supply != rail and supply in joined]
    if other:
        raise StudyError(f"{rail} and {other[0]} are joined by conducting devices")

    nodes = sorted(joined - {rail})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if a not in joined or a == b:
            continue
        if ohm <= 0 or not math.isfinite(ohm):
            raise StudyError(f"a resistance of {ohm} ohm between {a} and {b}")
        for node, far in ((a, b), (b, a)):
            if node == rail:
                continue
            conductance[index[node], index[node]] += 1 / ohm
            if far != rail:
                conductance[index[node], index[far]] -= 1 / ohm
    column = numpy.zeros(len(nodes))
    column[index[output]] = 1.0
    transfer = numpy.linalg.solve(conductance, column)

    terms = {}
    for node in nodes:
        if node not in capacitance or node not in weights:
            raise StudyError(f"no capacitance or swing for node {node}")
        terms[node] = {"resistance": float(transfer[index[node]]), "capacitance": capacitance[node],
                       "weight": weights[node]}
    total = sum(term["resistance"] * term["capacitance"] * term["weight"] for term in terms.values())
    return math.log(2) * total, terms


def estimate(devices, resistance, capacitance, voltages, final_levels, output, output_rising):
    """Elmore delay (s) of one output edge and its terms."""
    rail = "VDD" if output_rising else "VSS"
    swing = voltages["initial"][output] - voltages["final"][output]
    if abs(swing) < 1e-3:
        raise StudyError(f"{output} does not swing between the two operating points")
    weights = {net: (voltages["initial"][net] - voltages["final"][net]) / swing for net in capacitance}
    resistors = [(device.nodes[0], device.nodes[2], resistance[device.name])
                 for device in conducting(devices, final_levels)]
    return elmore(output, rail, resistors, capacitance, weights)


# ----------------------------------------------------------------------------
# One order at one corner
# ----------------------------------------------------------------------------


def measure_order(cell, network, late, sides, corner, models, netlist, folder, kit, point, load_pf):
    """Measured and estimated delays (ns) of both output edges of one built order."""
    state = sensitised(network, late, sides)
    measured = delays(cell, state, corner, models, netlist, folder, kit, network, point)
    devices, _ = read_netlist(netlist, cell)
    resistance = on_resistances(cell, corner, models, devices, folder, kit)
    output = network["outputs"][0]
    found = {}
    for input_rising, _ in timing.EDGES:
        output_rising = input_rising == (state.sense == "positive_unate")
        edge = "rise" if output_rising else "fall"
        voltages, capacitance, devices = operating_points(cell, state, corner, models, netlist, folder, kit,
                                                          network, input_rising, load_pf)
        final = edge_levels(state, input_rising)["final"]
        seconds, terms = estimate(devices, resistance, capacitance, voltages, final, output, output_rising)
        found[edge] = {"input": "rise" if input_rising else "fall", "delay": measured[edge],
                       "elmore": seconds * 1e9, "terms": terms}
    return {"resistance": resistance, "edges": found}


def jobs(study, build, extracted, corners, models, kit, runs):
    found, keys = [], []
    for entry in study.entries:
        for order in ORDERS:
            cell = variant(entry.cell, order)
            network_path = Path(build) / "network" / f"{cell}.json"
            try:
                network = json.loads(network_path.read_text())
            except (OSError, ValueError) as error:
                raise StudyError(f"cannot read {network_path}: {error}") from None
            netlist = Path(extracted) / f"{cell}.spice"
            if not netlist.is_file():
                raise StudyError(f"{netlist} is missing; run signoff extract on the study's cells first")
            for corner in corners:
                folder = Path(runs) / corner["name"] / cell

                def work(cell=cell, network=network, entry=entry, corner=corner, netlist=netlist, folder=folder):
                    try:
                        return measure_order(cell, network, entry.late, entry.sides, corner, models, netlist,
                                             folder, kit, study.point, study.load), 0.0
                    except (ngspice.RunError, measure.MeasureError, arcs.ArcError) as error:
                        raise StudyError(f"{cell} at {corner['name']}: {error}") from None

                found.append(pool.Job(cell, "ordering", entry.late, corner["name"], work))
                keys.append((entry.cell, order, corner["name"]))
    return found, keys


def run(study, build, extracted, corner_names, workers, limits=LIMITS):
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit).parent
    try:
        corners = [load_corner(name, limits) for name in corner_names]
    except BenchError as error:
        raise StudyError(str(error)) from None
    work, keys = jobs(study, build, extracted, corners, models, kit, Path(build) / "runs")
    results = pool.run(work, workers)
    cells = {}
    for (cell, order, corner), (figures, _) in zip(keys, results):
        cells.setdefault(cell, {}).setdefault(corner, {})[order] = figures
    return {
        "generated": "Generated by irstack.studies.ordering, do not edit.",
        "slew": study.slew,
        "load": study.load,
        "corners": [corner["name"] for corner in corners],
        "late": {entry.cell: entry.late for entry in study.entries},
        "cells": cells,
    }


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def rows(results):
    """One row a cell, corner and output edge: both delays, the difference and its estimate, in ps."""
    found = []
    for cell, corners in results["cells"].items():
        for corner in results["corners"]:
            if corner not in corners or set(corners[corner]) != set(ORDERS):
                raise StudyError(f"{cell} has no results of both orders at {corner}")
            orders = corners[corner]
            for edge in ("fall", "rise"):
                near, far = orders["out"]["edges"].get(edge), orders["rail"]["edges"].get(edge)
                if near is None or far is None:
                    raise StudyError(f"{cell} at {corner} has no {edge} edge in both orders")
                measured = (far["delay"] - near["delay"]) * 1e3
                estimated = (far["elmore"] - near["elmore"]) * 1e3
                found.append({"cell": cell, "late": results["late"][cell], "corner": corner, "edge": edge,
                              "out": near["delay"] * 1e3, "rail": far["delay"] * 1e3, "measured": measured,
                              "elmore": estimated,
                              "ratio": estimated / measured if abs(measured) >= 0.05 else None})
    return found


def table(results, corner):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    head = ["cell", "late input", "output edge", "late at output (ps)", "late at rail (ps)",
            "measured difference (ps)", "Elmore difference (ps)", "Elmore over measured"]
    lines += ["   * - " + head[0]] + [f"     - {item}" for item in head[1:]]
    for row in rows(results):
        if row["corner"] != corner:
            continue
        ratio = "n/a" if row["ratio"] is None else f"{row['ratio']:.2f}"
        values = [row["cell"], row["late"], row["edge"], f"{row['out']:.1f}", f"{row['rail']:.1f}",
                  f"{row['measured']:.1f}", f"{row['elmore']:.1f}", ratio]
        lines += ["   * - " + values[0]] + [f"     - {item}" for item in values[1:]]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ordering study: both input orders, measured and estimated")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("recipes", help="write the recipes and extraction configuration of both orders")
    write.add_argument("--study", default=str(STUDY))
    write.add_argument("--out", default="build/studies/ordering")
    simulate = commands.add_parser("measure", help="measure both orders and estimate them")
    simulate.add_argument("--study", default=str(STUDY))
    simulate.add_argument("--build", default="build/studies/ordering")
    simulate.add_argument("--extracted", default="build/extracted")
    simulate.add_argument("-j", "--jobs", type=int, default=pool.default_workers())
    report = commands.add_parser("report", help="print the study's tables")
    report.add_argument("results")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "recipes":
            study = load(arguments.study)
            found = variants(study)
            out = Path(arguments.out)
            out.mkdir(parents=True, exist_ok=True)
            (out / "recipes.toml").write_text(recipes_text(found))
            (out / "signoff.toml").write_text(config_text(list(found), arguments.out))
            print(" ".join(found))
        elif arguments.command == "measure":
            results = run(load(arguments.study), arguments.build, arguments.extracted, CORNERS, arguments.jobs)
            path = Path(arguments.build) / "results.json"
            path.write_text(json.dumps(results, indent=1) + "\n")
            print(f"ordering: wrote {path}")
        else:
            try:
                results = json.loads(Path(arguments.results).read_text())
            except (OSError, ValueError) as error:
                raise StudyError(f"cannot read {arguments.results}: {error}") from None
            for corner in results["corners"]:
                print(f"{corner}\n\n{table(results, corner)}")
    except (StudyError, ngspice.RunError) as error:
        print(f"ordering: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
