# ----------------------------------------------------------------------------
# library.py
# Characterisation of the library at its corners
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
import time
from pathlib import Path

from irstack.characterise import arcs, flop, leakage, ngspice, pool, timing
from irstack.characterise.balance import BenchError, load_corner
from irstack.recipe import recipes

REPO = Path(__file__).resolve().parents[2]
LIBRARY = "irstack_hv"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C")
TIE = 0.05                   # side states within 5 % share one arc

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
DELAYS = ("cell_rise", "cell_fall")


class LibraryError(RuntimeError):
    """Inputs of the characterisation that are missing or unreadable."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LibraryError(f"cannot read {path}: {error}") from None


def area(lef, cell):
    """Width times height of the cell's LEF SIZE, in um2."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise LibraryError(f"cannot read {lef}: {error}") from None
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    match = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not match:
        raise LibraryError(f"{lef} has no SIZE for {cell}")
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise LibraryError(f"{lef} has a SIZE that is not numbers") from None
    if width <= 0 or height <= 0:
        raise LibraryError(f"{lef} has SIZE {width} BY {height}")
    return round(width * height, 6)


def drive_of(recipe):
    return max((getattr(stage, "drive", 1) for stage in recipe.stages), default=1)


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------


def plan(library, build, corner, models, kit, runs):
    """Jobs of every logic cell at one corner, and what each one is."""
    jobs, keys = [], []
    for cell, recipe in library.recipes.items():
        if recipe.kind not in ("logic", "tie"):
            continue
        network = read_json(build / "network" / f"{cell}.json")
        netlist = build / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise LibraryError(f"{netlist} is missing; run signoff extract first")
        folder = runs / corner["name"] / cell

        if "flop" in network:
            for name, job in flop.jobs(cell, network, corner, models, netlist, folder, kit, drive_of(recipe)):
                jobs.append(job)
                keys.append((cell, job.kind, name))
            continue

        def leak(cell=cell, network=network, netlist=netlist, folder=folder):
            return leakage.characterise(cell, corner, models, netlist, folder, kit, network)

        jobs.append(pool.Job(cell, "leakage", "leakage", corner["name"], leak))
        keys.append((cell, "leakage", None))
        for (pin, output), states in arcs.arcs(network).items():
            for state in states:
                def delay(cell=cell, state=state, network=network, netlist=netlist, folder=folder,
                          drive=drive_of(recipe)):
                    found, capacitance, cpu = timing.characterise(cell, state, corner, models, netlist, folder,
                                                                  kit, drive, network)
                    return (found, capacitance), cpu

                jobs.append(pool.Job(cell, "delay", f"{pin} to {output}", corner["name"], delay))
                keys.append((cell, "delay", state))
    return jobs, keys


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------


def pin_capacitance(states, measured):
    """Greatest charge-over-swing capacitance of a pin over its side states, in pF."""
    rise = max(measured[state]["rise_capacitance"] for state in states)
    fall = max(measured[state]["fall_capacitance"] for state in states)
    return {"capacitance": round((rise + fall) / 2, 9), "rise_capacitance": rise, "fall_capacitance": fall}


def cell_arcs(network, tables, tie=TIE):
    """Timing and power groups of one cell, split by when where side states differ."""
    found = []
    for (pin, output), states in arcs.arcs(network).items():
        missing = [state for state in states if state not in tables or set(TABLES) - set(tables[state])]
        if missing:
            raise arcs.ArcError(f"{network['cell']}: no tables for {pin} to {output} at {missing[0].when}")
        delays = {state: {name: tables[state][name] for name in DELAYS} for state in states}
        for group in arcs.groups(states, delays, tie):
            entry = {"pin": pin, "output": output, "sense": group[0].sense,
                     "when": arcs.group_when(group, states), "states": [state.when for state in group]}
            for name in TABLES:
                entry[name] = arcs.slowest([tables[state][name] for state in group])
            found.append(entry)
    return found


def characterise(library, build, corner_name, runs, workers, limits):
    corner = load_corner(corner_name, limits)
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit)
    ngspice.check_section(models, f"mos_{corner['process']}")
    jobs, keys = plan(library, build, corner, models.parent, kit, runs)
    results = pool.run(jobs, workers)

    cells, benchmark = {}, {}
    by_cell = {}
    for job, key, (result, cpu) in zip(jobs, keys, results):
        cell, kind, state = key
        by_cell.setdefault(cell, {"leakage": None, "states": {}, "parts": {}})
        if isinstance(state, str):
            by_cell[cell]["parts"][state] = result
        elif kind == "leakage":
            by_cell[cell]["leakage"] = result
        else:
            by_cell[cell]["states"][state] = result
        benchmark[(cell, kind)] = benchmark.get((cell, kind), 0.0) + cpu

    for cell, recipe in library.recipes.items():
        entry = {"kind": recipe.kind, "area": area(build / "lef" / f"{cell}.lef", cell)}
        if recipe.kind == "tie":
            network = read_json(build / "network" / f"{cell}.json")
            leaks = by_cell[cell]["leakage"]
            entry["outputs"] = {output: {"function": arcs.function_text(network, output)}
                                for output in network["outputs"]}
            entry["leakage"] = leaks
            entry["cell_leakage_power"] = leakage.greatest(leaks)["power"]
            entry["mean_leakage_power"] = leakage.mean(leaks)
        if recipe.kind == "logic":
            network = read_json(build / "network" / f"{cell}.json")
            measured = by_cell[cell]
            if "flop" in network:
                entry.update(flop.entry(network, measured["parts"], drive_of(recipe)))
                cells[cell] = entry
                continue
            tables = {state: found for state, (found, _) in measured["states"].items()}
            capacitances = {state: capacitance for state, (_, capacitance) in measured["states"].items()}
            entry["inputs"] = {}
            for pin in network["inputs"]:
                states = [state for state in capacitances if state.pin == pin]
                entry["inputs"][pin] = pin_capacitance(states, capacitances)
            entry["outputs"] = {output: {"function": arcs.function_text(network, output),
                                         "max_capacitance": max(timing.loads(drive_of(recipe)))}
                                for output in network["outputs"]}
            entry["arcs"] = cell_arcs(network, tables)
            entry["leakage"] = measured["leakage"]
            entry["cell_leakage_power"] = leakage.greatest(measured["leakage"])["power"]
            entry["mean_leakage_power"] = leakage.mean(measured["leakage"])
            entry["slews"] = list(timing.SLEWS)
            entry["loads"] = list(timing.loads(drive_of(recipe)))
        cells[cell] = entry

    return {
        "generated": "Generated by irstack.characterise.library, do not edit.",
        "library": f"{LIBRARY}_{corner_name}",
        "corner": corner,
        "workers": workers,
        "cells": cells,
        "benchmark": [{"cell": cell, "kind": kind, "corner": corner_name, "cpu_s": round(cpu, 2)}
                      for (cell, kind), cpu in sorted(benchmark.items())],
    }


def benchmark_lines(result):
    """CPU seconds of each cell and arc kind at one corner, as aligned lines."""
    rows = result["benchmark"]
    if not rows:
        raise LibraryError(f"{result['library']} has no benchmark")
    width = max(len(row["cell"]) for row in rows)
    lines = [f"{'cell':<{width}}  {'kind':<10}  {'corner':<16}  {'CPU s':>8}"]
    lines += [f"{row['cell']:<{width}}  {row['kind']:<10}  {row['corner']:<16}  {row['cpu_s']:>8.1f}" for row in rows]
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the library with ngspice")
    parser.add_argument("-j", "--jobs", type=int, default=pool.default_workers(), help="ngspice workers")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner (default: every corner)")
    parser.add_argument("--recipes", default=str(REPO / "cells" / "cells.toml"))
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--limits", default=str(REPO / "signoff" / "irstack_hv.toml"),
                        help="sign-off configuration whose corners, its own and those it includes, are read")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"-j must be at least 1, not {arguments.jobs}")

    out = Path(arguments.out)
    try:
        library = recipes.load(arguments.recipes)
        for corner in arguments.corner or CORNERS:
            start = time.monotonic()
            result = characterise(library, Path(arguments.build), corner, out / "runs", arguments.jobs,
                                  arguments.limits)
            path = out / f"{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            for line in benchmark_lines(result):
                print(f"characterise: {line}")
            cpu = sum(row["cpu_s"] for row in result["benchmark"])
            print(f"characterise: {corner}, {len(result['cells'])} cells, {cpu:.1f} CPU s in "
                  f"{time.monotonic() - start:.0f} s on {arguments.jobs} workers, wrote {path}")
    except (ngspice.CharacteriseError, ngspice.RunError, LibraryError, BenchError, arcs.ArcError,
            flop.FlopError, recipes.RecipeError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
