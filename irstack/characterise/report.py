# ----------------------------------------------------------------------------
# report.py
# Datasheet tables of a characterisation run
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from irstack.characterise import timing

TYPICAL_POINT    = (2, 2)    # slew 0.3 ns, load 15 fF at drive 1
CONSTRAINT_POINT = (1, 1)    # constrained and clock slew 0.3 ns


class ReportError(ValueError):
    """A characterisation result that lacks a figure of the datasheet."""


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines)


def cell_rows(results):
    """Area, pin capacitance, a typical delay and leakage of each logic cell and corner."""
    rows = []
    for result in results:
        corner = result["corner"]["name"]
        for cell, entry in result["cells"].items():
            if entry.get("kind") != "logic":
                continue
            i, j = TYPICAL_POINT
            arcs = entry["arcs"]
            if not arcs:
                raise ReportError(f"{cell} at {corner} has no arc")
            first = arcs[0]
            capacitance = max(figures["capacitance"] for figures in entry["inputs"].values())
            rows.append([
                cell, corner, f"{entry['area']:.4f}", f"{capacitance * 1e3:.2f}",
                f"{first['cell_rise'][i][j] * 1e3:.0f} / {first['cell_fall'][i][j] * 1e3:.0f}",
                f"{entry['cell_leakage_power']:.3g}", f"{entry['mean_leakage_power']:.3g}",
            ])
    return rows


def flop_rows(results):
    """Constraints and pulse widths of each flip-flop at the constraint point, in ps."""
    i, j = CONSTRAINT_POINT
    rows = []
    for result in results:
        corner = result["corner"]["name"]
        for cell, entry in result["cells"].items():
            if "flop" not in entry:
                continue
            groups = {group["type"]: group for group in entry["constraints"]}
            widths = {group["pin"]: group for group in entry["pulse_widths"]}
            roles = entry["flop"]

            def pair(timing_type):
                group = groups[timing_type]
                return " / ".join(f"{group[table][i][j] * 1e3:.0f}" for table in ("rise_constraint", "fall_constraint")
                                  if table in group)

            rows.append([
                cell, corner, pair("setup_rising"), pair("hold_rising"), pair("recovery_rising"),
                pair("removal_rising"),
                f"{widths[roles['clock']]['rise_constraint'][i] * 1e3:.0f} / "
                f"{widths[roles['clock']]['fall_constraint'][i] * 1e3:.0f}",
                f"{widths[roles['clear']]['fall_constraint'][i] * 1e3:.0f}",
                f"{sum(entry['trials'].values())}",
            ])
    return rows


def benchmark_rows(results):
    rows = []
    for result in results:
        for row in result["benchmark"]:
            rows.append([row["cell"], row["kind"], row["corner"], f"{row['cpu_s']:.1f}"])
    total = sum(row["cpu_s"] for result in results for row in result["benchmark"])
    rows.append(["all", "all", "both", f"{total:.1f}"])
    return rows


def report(results):
    if not results:
        raise ReportError("no characterisation result")
    i, j = TYPICAL_POINT
    point = f"slew {timing.SLEWS[i]:g} ns and load {timing.LOADS[j] * 1e3:g} fF"
    cells = _table(["cell", "corner", "area (um2)", "greatest pin C (fF)",
                    f"first arc rise / fall at {point} (ps)", "worst leakage (pW)", "mean leakage (pW)"],
                   cell_rows(results))
    cpu = _table(["cell", "arc kind", "corner", "CPU (s)"], benchmark_rows(results))
    flops = flop_rows(results)
    if not flops:
        return cells + "\n\n" + cpu + "\n"
    constraints = _table(["cell", "corner", "setup rise / fall (ps)", "hold rise / fall (ps)", "recovery (ps)",
                          "removal (ps)", "clock high / low width (ps)", "clear width (ps)", "trials"], flops)
    return cells + "\n\n" + constraints + "\n\n" + cpu + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables of a characterisation run")
    parser.add_argument("results", nargs="+", help="build/characterise/CORNER.json")
    arguments = parser.parse_args(argv)
    try:
        results = [json.loads(Path(path).read_text()) for path in arguments.results]
        print(report(results), end="")
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        print(f"irstack.characterise.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
