# ----------------------------------------------------------------------------
# leakage.py
# Leakage study and the kit ratio bench
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from pathlib import Path

from irstack.characterise import flop, leakage, ngspice, pool
from irstack.characterise.balance import BenchError, load_corner

REPO = Path(__file__).resolve().parents[2]
LIMITS = REPO / "signoff" / "irstack_hv.limits.toml"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

HOT = {"name": "hot_3p30V_125C", "process": "tt", "vdd": 3.3, "temp": 125.0}
STUDY_CORNERS = ("typ_3p30V_25C", "hot_3p30V_125C")
KIT_SUPPLY = {"tt": 1.20, "ss": 1.08, "ff": 1.32}      # V, the kit's supply of each process

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------


def _gate(inputs, output, *stages):
    return {"kind": "logic", "inputs": list(inputs), "outputs": [output],
            "stages": [{"output": net, "pulldown": tree} for net, tree in stages]}


# The kit's cells as networks, for their input vectors and output levels
KIT_CELLS = {
    "sg13g2_inv_1":   _gate("A", "Y", ("Y", "A")),
    "sg13g2_inv_4":   _gate("A", "Y", ("Y", "A")),
    "sg13g2_buf_2":   _gate("A", "X", ("an", "A"), ("X", "an")),
    "sg13g2_nand2_1": _gate("AB", "Y", ("Y", {"op": "&", "args": ["A", "B"]})),
    "sg13g2_nor2_1":  _gate("AB", "Y", ("Y", {"op": "|", "args": ["A", "B"]})),
    "sg13g2_a21oi_1": _gate(["A1", "A2", "B1"], "Y",
                            ("Y", {"op": "|", "args": [{"op": "&", "args": ["A1", "A2"]}, "B1"]})),
    "sg13g2_xor2_1":  _gate("AB", "X", ("an", "A"), ("bn", "B"),
                            ("X", {"op": "|", "args": [{"op": "&", "args": ["A", "B"]},
                                                       {"op": "&", "args": ["an", "bn"]}]})),
}
KIT_FLOP = "sg13g2_dfrbp_1"

# Each logic cell against the kit's cell of the nearest function. The kit
# has no full adder, so hv_fa_1 stands against the two-input XOR of its sum.
NEAREST = {
    "hv_inv_1":     "sg13g2_inv_1",
    "hv_inv_4":     "sg13g2_inv_4",
    "hv_buf_2":     "sg13g2_buf_2",
    "hv_nand2_1":   "sg13g2_nand2_1",
    "hv_nor2_1":    "sg13g2_nor2_1",
    "hv_a21o1oi_1": "sg13g2_a21oi_1",
    "hv_fa_1":      "sg13g2_xor2_1",
    "hv_dfrbp_1":   KIT_FLOP,
}
STUDY_KIT = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")


class StudyError(RuntimeError):
    """A cell, corner or run that cannot give a leakage figure."""


def kit_corner(process, temp):
    if process not in KIT_SUPPLY:
        raise StudyError(f"the kit's supply of process {process!r} is not known")
    vdd = KIT_SUPPLY[process]
    return {"name": f"kit_{process}_{vdd:.2f}V_{temp:g}C", "process": process, "vdd": vdd, "temp": float(temp)}


def kit_netlist(kit):
    path = Path(kit) / KIT_NETLIST
    if not path.is_file():
        raise StudyError(f"the kit's cell netlist {path} is missing")
    return path


# ----------------------------------------------------------------------------
# Leakage of one cell
# ----------------------------------------------------------------------------


# Edges that write a stored state into the kit's flip-flop, in ns
CLEAR_END    = 1.0
CAPTURE      = (2.0, 3.0)        # CLK high, with D at the state to store
CLOCK_LEVEL  = 4.0               # CLK to the vector's level, D still held
DATA_LEVEL   = 6.0               # D to the vector's level
STATE_STOP   = 8.0
EDGE         = 0.1


def _pwl(steps):
    """PWL text from (time ns, level) steps, each a ramp of EDGE from the level before."""
    points, level = [(0.0, steps[0][1])], steps[0][1]
    for time, target in steps[1:]:
        if target != level:
            points += [(time, level), (time + EDGE, target)]
            level = target
    return " ".join(f"{time:g}n {'{vdd}' if value else '0'}" for time, value in points)


def inner_nets(netlist, cell, ports):
    nets = flop.netlist_nets(netlist, cell) - {port.lower() for port in ports}
    return sorted(net for net in nets if not net.startswith("sg13_"))


def kit_flop_vectors(network, corner, models, netlist, folder, kit, template):
    """Input vectors and stored states of the kit's flip-flop, with .nodeset on every net.

    The kit's inner nets have names of their own, so a transient first
    writes each state with clear and clock edges and holds the vector's
    inputs, and its final node levels seed the operating point. The
    leakage is still the operating point's.
    """
    cell = network["cell"]
    roles = flop.roles_of(network)
    ports = ngspice.subckt_ports(netlist, cell)
    inner = inner_nets(netlist, cell, ports)
    states, written, measures = flop.states(network), [], []
    for k, state in enumerate(states):
        stored = state["levels"][roles["q"]]
        inputs = state["inputs"]
        clear = [(0.0, False), (CLEAR_END, inputs[roles["clear"]])]
        clock = [(0.0, False), (CAPTURE[0], stored), (CAPTURE[1], False), (CLOCK_LEVEL, inputs[roles["clock"]])]
        data = [(0.0, stored), (DATA_LEVEL, inputs[roles["data"]])]
        nodes, sources = [], []
        for port in ports:
            if port == "VDD":
                nodes.append(f"vdd{k}")
            elif port == "VSS":
                nodes.append("0")
            elif port in (roles["clear"], roles["clock"], roles["data"]):
                steps = {roles["clear"]: clear, roles["clock"]: clock, roles["data"]: data}[port]
                nodes.append(f"{port.lower()}{k}")
                sources.append((f"v{port.lower()}{k}", nodes[-1], _pwl(steps)))
            else:
                nodes.append(f"{port.lower()}{k}")
        written.append({"when": state["when"], "nodes": nodes, "sources": sources})
        measures += [(f"s{k}_{index}", f"v(x{k}.{net})") for index, net in enumerate(inner)]
    text = ngspice.render("kit_state.sp.j2", cell=cell, corner=corner, model_dir=str(models),
                          netlist=str(Path(netlist).resolve()), vectors=written, measures=measures,
                          step=0.01, stop=STATE_STOP, models=template)
    stdout, _ = ngspice.run(text, folder, "state", kit)
    values = ngspice.read_prints(stdout, [name for name, _ in measures])

    found = []
    for k, state in enumerate(states):
        nodes, sources, nodeset = leakage.port_nodes(network, ports, k, state["inputs"], state["levels"])
        # Stack nodes between two off devices sit between the rails and get no seed
        for index, net in enumerate(inner):
            level = values[f"s{k}_{index}"]
            if min(level, corner["vdd"] - level) <= leakage.RAIL_MARGIN * corner["vdd"]:
                nodeset.append((f"x{k}.{net}", level > corner["vdd"] / 2))
        found.append({"when": state["when"], "nodes": nodes, "sources": sources, "nodeset": nodeset})
    return found


def cell_leakage(cell, network, corner, models, netlist, folder, kit, template="models.sp.j2"):
    """Leakage in pW of every input vector (and stored state) of one cell."""
    try:
        if cell == KIT_FLOP:
            vectors = kit_flop_vectors(network, corner, models, netlist, folder, kit, template)
            text, prints = leakage.deck(cell, corner, models, netlist, vectors, template)
            stdout, _ = ngspice.run(text, folder, "leakage", kit)
            return leakage.powers(ngspice.read_prints(stdout, prints), vectors, corner["vdd"])
        if "flop" in network:
            return flop.leakage_run(cell, network, corner, models, netlist, folder, kit, template)[0]
        return leakage.characterise(cell, corner, models, netlist, folder, kit, network, template)[0]
    except (ngspice.RunError, ngspice.CharacteriseError, flop.FlopError) as error:
        raise StudyError(f"{cell} at {corner['name']}: {error}") from None


def summary(rows):
    """Worst, mean and least vector of one cell at one corner, and worst over least."""
    if not rows:
        raise StudyError("no leakage vector")
    for row in rows:
        if not row["power"] > 0:
            raise StudyError(f"leakage {row['power']!r} pW of {row['when']} is not positive")
    worst = max(rows, key=lambda row: row["power"])
    least = min(rows, key=lambda row: row["power"])
    return {"worst": worst, "least": least, "mean": sum(row["power"] for row in rows) / len(rows),
            "factor": worst["power"] / least["power"], "vectors": len(rows)}


def kit_network(kit_cell, flop_network=None):
    if kit_cell == KIT_FLOP:
        if flop_network is None:
            raise StudyError(f"{KIT_FLOP} needs the flip-flop network for its states")
        return {**flop_network, "cell": KIT_FLOP}
    if kit_cell not in KIT_CELLS:
        raise StudyError(f"{kit_cell} is not a kit cell of the study")
    return {**KIT_CELLS[kit_cell], "cell": kit_cell}


# ----------------------------------------------------------------------------
# Ratio bench
# ----------------------------------------------------------------------------


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise StudyError(f"{name} is not set; signoff runs this bench")
    return value


HOT_TEMP = 125.0               # C, where every ratio row is also held


def header_at(header, temp, folder):
    """A copy of signoff's header with its .temp line set to temp."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise StudyError(f"cannot read signoff's header {header}: {error}") from None
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise StudyError(f"{header} holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    path = Path(folder) / f"header_{temp:g}C.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def ratio_at(cell, network, kit_cell, corner, header, netlist, folder, kit, models):
    """Worst-vector leakages (pW) of the cell and its kit cell at one corner and temperature."""
    ours = summary(cell_leakage(cell, network, corner, header, netlist, folder / "cell", kit,
                                "signoff_header.sp.j2"))
    theirs = summary(cell_leakage(kit_cell, kit_network(kit_cell, network), kit_corner(corner["process"],
                                  corner["temp"]), models, kit_netlist(kit), folder / "kit", kit, "lv_models.sp.j2"))
    return ours["worst"]["power"], theirs["worst"]["power"]


def ratio_bench(cell, build=REPO / "build"):
    """Worst-vector leakage ratios of a cell to its nearest kit cell at signoff's corner and at HOT_TEMP.

    The ratio that the spec row holds is the greater of the two, so one run
    a corner covers the corner's own temperature and the hot one.
    """
    if cell not in NEAREST:
        raise StudyError(f"{cell} has no kit cell to stand against")
    kit_cell = NEAREST[cell]
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = environment_value("SIGNOFF_HEADER")
    netlist = environment_value("SIGNOFF_NETLIST")
    process = environment_value("SIGNOFF_PROCESS")
    try:
        temp = float(environment_value("SIGNOFF_TEMP"))
        vdd = float(environment_value("SIGNOFF_VDD"))
    except ValueError:
        raise StudyError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    try:
        network = json.loads((Path(build) / "network" / f"{cell}.json").read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the network of {cell}: {error}") from None
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit).parent

    figures = {"cell": cell, "kit": kit_cell}
    name = os.environ.get("SIGNOFF_CORNER", "signoff")
    for label, at, deck_header in (("own", temp, header), ("hot", HOT_TEMP, header_at(header, HOT_TEMP, folder))):
        corner = {"name": f"{name}_{at:g}C", "process": process, "vdd": vdd, "temp": at}
        ours, theirs = ratio_at(cell, network, kit_cell, corner, deck_header, netlist, folder / label, kit, models)
        figures.update({f"cell_worst_{label}_pw": ours, f"kit_worst_{label}_pw": theirs, f"ratio_{label}": ours / theirs})
    figures["ratio"] = max(figures["ratio_own"], figures["ratio_hot"])
    return figures


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------


def library_cells(build):
    """Network of every logic and tie cell built, by name."""
    found = {}
    for path in sorted(Path(build, "network").glob("*.json")):
        try:
            network = json.loads(path.read_text())
        except ValueError as error:
            raise StudyError(f"cannot read {path}: {error}") from None
        if network.get("kind") in ("logic", "tie"):
            found[network["cell"]] = network
    if not found:
        raise StudyError(f"no logic cell in {build}/network")
    return found


def kit_liberty_figures(kit, cell):
    """Worst leakage_power and cell_leakage_power (the mean) of a kit cell in its typical Liberty, in pW."""
    path = Path(kit) / KIT_LIBERTY
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the kit's Liberty {path}: {error}") from None
    match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{(.*?)\n\s*pin\s*\(", text, re.DOTALL)
    if not match:
        raise StudyError(f"{cell} is not in {path}")
    body = match.group(1)
    mean = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;", body)
    values = [float(value) for value in re.findall(r"leakage_power\s*\(\s*\)\s*{[^}]*?value\s*:\s*([0-9.eE+-]+)", body)]
    if not mean or not values:
        raise StudyError(f"{cell} in {path} has no leakage figures")
    return {"worst": max(values), "mean": float(mean.group(1))}


def study_corner(name, limits=LIMITS):
    if name == HOT["name"]:
        return dict(HOT)
    try:
        return load_corner(name, limits)
    except BenchError as error:
        raise StudyError(str(error)) from None


def study(build, extracted, runs, workers):
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit).parent
    cells = library_cells(build)
    flop_network = next((network for network in cells.values() if "flop" in network), None)
    jobs, keys = [], []
    for name in STUDY_CORNERS:
        corner = study_corner(name)
        for cell, network in cells.items():
            netlist = Path(extracted) / f"{cell}.spice"
            if not netlist.is_file():
                raise StudyError(f"{netlist} is missing; run signoff extract first")

            def ours(cell=cell, network=network, corner=corner, netlist=netlist):
                return cell_leakage(cell, network, corner, models, netlist, Path(runs) / corner["name"] / cell,
                                    kit), 0.0

            jobs.append(pool.Job(cell, "leakage", "leakage", corner["name"], ours))
            keys.append(("cells", cell, corner["name"]))
        for kit_cell in STUDY_KIT:
            kit_at = kit_corner(corner["process"], corner["temp"])

            def theirs(kit_cell=kit_cell, kit_at=kit_at):
                return cell_leakage(kit_cell, kit_network(kit_cell, flop_network), kit_at, models, kit_netlist(kit),
                                    Path(runs) / kit_at["name"] / kit_cell, kit, "lv_models.sp.j2"), 0.0

            jobs.append(pool.Job(kit_cell, "leakage", "leakage", kit_at["name"], theirs))
            keys.append(("kit", kit_cell, corner["name"]))

    results = {"generated": "Generated by irstack.studies.leakage, do not edit.", "corners": list(STUDY_CORNERS),
               "cells": {}, "kit": {}}
    for (group, cell, corner), (rows, _) in zip(keys, pool.run(jobs, workers)):
        entry = {"vectors": rows}
        if not (group == "cells" and cells[cell]["kind"] == "tie"):
            entry.update(summary(rows))
        results[group].setdefault(cell, {})[corner] = entry
    for kit_cell in STUDY_KIT:
        results["kit"][kit_cell]["liberty_typ_1p20V_25C"] = kit_liberty_figures(kit, kit_cell)
    return results


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}".rstrip() for value in row[1:]]
    return "\n".join(lines) + "\n"


def cell_table(results):
    rows = []
    for cell, corners in results["cells"].items():
        for corner in results["corners"]:
            entry = corners[corner]
            if "worst" not in entry:
                rows.append([cell, corner, "bound 0.001", "", "", "", ""])
                continue
            rows.append([cell, corner, f"{entry['worst']['power']:.3g}", entry["worst"]["when"],
                         f"{entry['mean']:.3g}", f"{entry['least']['power']:.3g} ({entry['least']['when']})",
                         f"{entry['factor']:.1f}"])
    return _table(["cell", "corner", "worst (pW)", "worst vector", "mean (pW)", "least (pW), vector to park in",
                   "worst over least"], rows)


def kit_table(results):
    rows = []
    for cell, corners in results["kit"].items():
        liberty = corners["liberty_typ_1p20V_25C"]
        for corner in results["corners"]:
            entry = corners[corner]
            typical = corner == "typ_3p30V_25C"
            rows.append([cell, "1.2 V, " + ("25 C" if typical else "125 C"), f"{entry['worst']['power']:.3g}",
                         f"{entry['mean']:.3g}",
                         f"{liberty['worst']:.3g} / {liberty['mean']:.3g}" if typical else "none"])
    return _table(["kit cell", "supply, temperature", "worst (pW)", "mean (pW)",
                   "kit Liberty worst / cell_leakage_power (pW)"], rows)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leakage study, and the ratio bench that signoff runs")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="every vector of every cell at typ and hot, and the kit beside")
    run.add_argument("--build", default="build")
    run.add_argument("--extracted", default="build/extracted")
    run.add_argument("--out", default="build/studies/leakage")
    run.add_argument("-j", "--jobs", type=int, default=pool.default_workers())
    bench = commands.add_parser("ratio", help="worst-vector ratio to the nearest kit cell, under signoff")
    bench.add_argument("cell")
    report = commands.add_parser("report", help="print the study's tables")
    report.add_argument("results")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "ratio":
            figures = ratio_bench(arguments.cell)
            print(f"* {figures['cell']} against {figures['kit']}")
            for name, value in figures.items():
                if name not in ("cell", "kit"):
                    print(f"{name} = {value:.6g}")
        elif arguments.command == "study":
            results = study(arguments.build, arguments.extracted, Path(arguments.out) / "runs", arguments.jobs)
            path = Path(arguments.out) / "results.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(results, indent=1) + "\n")
            print(f"leakage: wrote {path}")
        else:
            try:
                results = json.loads(Path(arguments.results).read_text())
            except (OSError, ValueError) as error:
                raise StudyError(f"cannot read {arguments.results}: {error}") from None
            print(cell_table(results))
            print(kit_table(results))
    except (StudyError, ngspice.RunError) as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
