# ----------------------------------------------------------------------------
# sizing.py
# Delay cost of capping series widening at the band
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from irstack.characterise import arcs, ngspice, pool, timing
from irstack.characterise.balance import BenchError, load_corner
from irstack.netlist import cdl
from irstack.network import network
from irstack.recipe import recipes

REPO = Path(__file__).resolve().parents[2]
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
POINT = (2, 2)               # slew 0.3 ns, load 15 fF
WIDE = {"n": 10 ** 6, "p": 10 ** 6}

# Stacks whose series chain the band caps, by the row that widens
STACKS = {
    "hv_nand3_1": ("A & B & C", "n"),
    "hv_nand4_1": ("A & B & C & D", "n"),
    "hv_nor3_1": ("A | B | C", "p"),
    "hv_nor4_1": ("A | B | C | D", "p"),
}


class StudyError(RuntimeError):
    """A study input that is missing or a run that failed."""


def variants(cell, pulldown, units):
    """Networks of one stack as built (capped at the band) and fully widened."""
    inputs = sorted(set(pulldown) - set(" &|"))
    recipe = recipes.recipe(cell, {"inputs": inputs, "output": "Y", "pulldown": pulldown})
    capped = network.to_json(network.build(recipe, units), units)
    full = network.to_json(network.build(recipe, units, bands=WIDE), units)
    return {"capped": capped, "full": full}


def widths(entry, row):
    model = network.MODELS[row]
    return sorted({float(device["w"]) for device in entry["devices"] if device["model"] == model})


def study(folder, workers, limits):
    """Slowest delay of the widened edge of each stack, variant and corner."""
    units = recipes.load(REPO / "cells" / "cells.toml").units
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit).parent
    jobs, keys = [], []
    for corner in (load_corner(name, limits) for name in CORNERS):
        for cell, (pulldown, row) in STACKS.items():
            for variant, entry in variants(cell, pulldown, units).items():
                netlist = Path(folder) / variant / f"{cell}.spice"
                netlist.parent.mkdir(parents=True, exist_ok=True)
                netlist.write_text(cdl.spice_text(entry))
                for (pin, output), states in arcs.arcs(entry).items():
                    for state in states:
                        def work(cell=cell, state=state, netlist=netlist, entry=entry, variant=variant,
                                 corner=corner):
                            run = Path(folder) / corner["name"] / variant / cell
                            found, _, cpu = timing.characterise(cell, state, corner, models, netlist, run,
                                                                kit, 1, entry)
                            return found, cpu
                        jobs.append(pool.Job(cell, "delay", f"{pin} to {output}", corner["name"], work))
                        keys.append((corner["name"], cell, variant, row, entry))
    results = pool.run(jobs, workers)

    rows = {}
    i, j = POINT
    for (corner, cell, variant, row, entry), (found, _) in zip(keys, results):
        edge = "cell_rise" if row == "p" else "cell_fall"
        slowest = rows.setdefault((corner, cell, variant), {"row": row, "widths": widths(entry, row), "delay": 0.0})
        slowest["delay"] = max(slowest["delay"], found[edge][i][j])
    return rows


def report(rows):
    lines = [f"# sizing study, slowest input, slew {timing.SLEWS[POINT[0]]} ns, "
             f"load {timing.LOADS[POINT[1]] * 1e3:g} fF, schematic netlists", ""]
    lines.append(f"{'cell':12} {'corner':16} {'edge':5} {'capped (um)':12} {'full (um)':10} "
                 f"{'capped (ps)':12} {'full (ps)':10} cost")
    for corner in CORNERS:
        for cell in STACKS:
            capped, full = rows[(corner, cell, "capped")], rows[(corner, cell, "full")]
            edge = "rise" if capped["row"] == "p" else "fall"
            cost = capped["delay"] / full["delay"] - 1
            lines.append(f"{cell:12} {corner:16} {edge:5} {capped['widths'][0]:<12g} {full['widths'][0]:<10g} "
                         f"{capped['delay'] * 1e3:<12.0f} {full['delay'] * 1e3:<10.0f} {cost:+.1%}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay cost of capping series widening at the band")
    parser.add_argument("-j", "--jobs", type=int, default=pool.default_workers())
    parser.add_argument("--out", default="build/studies/sizing")
    parser.add_argument("--limits", default=str(REPO / "signoff" / "irstack_hv.limits.toml"))
    arguments = parser.parse_args(argv)
    try:
        text = report(study(Path(arguments.out), arguments.jobs, arguments.limits))
    except (ngspice.CharacteriseError, ngspice.RunError, BenchError, recipes.RecipeError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    path = Path(arguments.out) / "sizing.txt"
    path.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
