# ----------------------------------------------------------------------------
# cases.py
# Datasheet table of the generator's case set
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from irstack.layout import template
from irstack.views import lef

REPO = Path(__file__).resolve().parents[2]
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class CasesError(RuntimeError):
    """A case whose build output is missing or unreadable."""


def kit_areas(path):
    """Cell areas of the kit's typical Liberty, by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CasesError(f"cannot read the kit's Liberty {path}: {error}") from None
    areas = {}
    for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([0-9.eE+-]+)\s*;", text, re.MULTILINE):
        areas[match.group(1)] = float(match.group(2))
    if not areas:
        raise CasesError(f"no cell area in {path}")
    return areas


def jumpers(gds):
    """Metal2 pieces of a drawn cell, each one jumper."""
    drawing = lef.Drawing(str(gds))
    return drawing.metal("Metal2").count()


def case_row(cell, pulldown, build, areas):
    plan_path = build / "plan" / f"{cell}.json"
    try:
        plan = json.loads(plan_path.read_text())
    except (OSError, ValueError) as error:
        raise CasesError(f"{cell}: cannot read {plan_path}: {error}") from None
    breaks = plan["order"]["breaks"]
    columns = len(plan["columns"])
    gds = build / "gds" / f"{cell}.gds"
    kit = areas.get(cell.replace("hv_", "sg13g2_", 1))
    row = {"cell": cell, "expression": pulldown, "columns": columns, "breaks": breaks, "kit_area": kit}
    if not gds.is_file():
        row.update(drawn=False, tracks=None, jumpers=None, area=None)
        return row
    try:
        box = lef.outline(lef.Drawing(str(gds)))
    except lef.LefError as error:
        raise CasesError(f"{cell}: {error}") from None
    if box.width() % template.TRACK_X:
        raise CasesError(f"{cell}: width {box.width()} nm is not a whole number of tracks")
    tracks = box.width() // template.TRACK_X
    area = box.width() * box.height() / 1e6
    row.update(drawn=True, tracks=tracks, jumpers=jumpers(gds), area=round(area, 4))
    return row


def rows(cases, build, kit):
    with open(cases, "rb") as handle:
        recipes = tomllib.load(handle)
    areas = kit_areas(kit)
    return [case_row(cell, entry["pulldown"], build, areas) for cell, entry in recipes.items()]


def table(found):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["case", "pull-down", "columns", "breaks", "tracks", "Metal2 jumpers", "area (um2)", "kit 1.2 V cell (um2)"]
    lines.append(f"   * - {header[0]}")
    lines += [f"     - {value}" for value in header[1:]]
    for row in found:
        kit = f"{row['kit_area']:.4f}" if row["kit_area"] is not None else "none"
        if row["drawn"]:
            values = [row["tracks"], row["jumpers"], f"{row['area']:.4f}"]
        else:
            values = ["not drawn", "", ""]
        lines.append(f"   * - {row['cell']}")
        lines += [f"     - {value}" for value in
                  [f"``{row['expression']}``", row["columns"], row["breaks"], *values, kit]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet table of the case set")
    parser.add_argument("--cases", default=str(REPO / "tests" / "cases" / "expressions.toml"))
    parser.add_argument("--build", default="build/cases")
    arguments = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / KIT_LIBERTY
    try:
        print(table(rows(arguments.cases, Path(arguments.build), kit)), end="")
    except (CasesError, lef.LefError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"irstack.studies.cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
