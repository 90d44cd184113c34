# ----------------------------------------------------------------------------
# build.py
# Recipe, network, order and stick stages
# ----------------------------------------------------------------------------

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from irstack.network import network
from irstack.order import euler, plan, rank
from irstack.recipe import recipes
from irstack.recipe.expression import SERIES, RecipeError
from irstack.stick import grid


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# Series orders searched when arrivals tie. A cell with more keeps the
# rule's stable order. A cell with split gate columns searches fewer,
# because its gate order search takes 3 s an order (hv_dfrbp_1) and up to
# 14 s where it meets the search limit (hv_fa_1, with 2304 series orders).
SERIES_ORDERS = 64
SPLIT_SERIES_ORDERS = 4

# Series orders that are wired and ranked. A cell with split gate columns
# ranks in about 30 s, so it takes the first order that wires at all.
WIRED_ORDERS = 8
SPLIT_WIRED_ORDERS = 2


@dataclass
class Arranged:
    network: network.Network
    choice: rank.Choice
    place: int
    searched: int
    total: int
    limit: int


def splits(recipe):
    """Whether a cell may pair gates of two nets in a column: any but a single stage with its dual."""
    return not (len(recipe.stages) == 1 and getattr(recipe.stages[0], "pullup", None) == "dual")


def _better(choice, best):
    if best is None:
        return True
    if choice.jumpers is None:
        return False
    return best.choice.jumpers is None or choice.jumpers < best.choice.jumpers


def arrange(recipe, units):
    """The series order and gate order with the fewest breaks, then the fewest Metal2 jumpers.

    Every series order the ordering rule allows is searched for its breaks,
    in the order tree.arrangements gives, where there are no more than the
    limit. The orders are then wired and ranked, fewest breaks first, until
    one wires on Metal1 alone (a split cell: at all) or the wiring limit is
    reached. An order that cannot be wired passes the turn to the next,
    which may have more breaks.
    """
    split = splits(recipe)
    total = network.arrangement_count(recipe)
    limit = SPLIT_SERIES_ORDERS if split else SERIES_ORDERS
    options = network.arrangements(recipe) if total <= limit else [None]
    searched = []
    for place, arrangement in enumerate(options):
        built = network.build(recipe, units, arrangement=arrangement)
        found = euler.search({"n": built.nmos, "p": built.pmos}, recipe.inputs, split=split)
        searched.append((place, built, found))

        # No order beats the stable one where it has no break and wires on Metal1 alone
        if place == 0 and found.slot_breaks == 0 and not split:
            choice = rank.choose(built, found)
            if choice.jumpers == 0:
                return Arranged(built, choice, 0, 1, total, limit)

    wiring = SPLIT_WIRED_ORDERS if split else WIRED_ORDERS
    best = None
    for count, (place, built, found) in enumerate(sorted(searched, key=lambda entry: entry[2].slot_breaks)):
        wired = best is not None and best.choice.jumpers is not None
        if count >= wiring or (wired and (split or found.slot_breaks > best.choice.order.slot_breaks)):
            break
        choice = rank.choose(built, found, rank.SPLIT_CANDIDATES if split else euler.CANDIDATES)
        if _better(choice, best):
            best = Arranged(built, choice, place, len(searched), total, limit)
        if choice.jumpers == 0:
            break
    return best


def series_note(arranged):
    """The series order's part of the build log line."""
    if arranged.total == 1:
        return "one series order"
    if arranged.total > arranged.limit:
        return (f"{arranged.total} series orders, more than the {arranged.limit} searched, "
                "so the stable order is kept")
    if arranged.searched == 1:
        return f"series order 1 of {arranged.total}, with no break and no jumper"
    return f"series order {arranged.place + 1} of {arranged.total}"


def build_cell(recipe, units, out):
    """Network, plan and stick files of one cell, and its log line."""
    if recipe.kind in ("logic", "tie"):
        arranged = arrange(recipe, units)
        built, choice = arranged.network, arranged.choice
        order = choice.order
        network_entry = network.to_json(built, units)
        plan_entry = choice.plan
        line = (f"{recipe.cell}: {len(built.devices)} devices, {len(order.columns)} columns, {series_note(arranged)}, "
                f"order by {order.method} search ({order.expansions} expansions), {order.slot_breaks} breaks, "
                f"{choice.note()}")
        if order.split:
            line += f", {order.split_columns} split gate columns"
            if order.across is not None:
                line += f", at most {order.across} signal nets across a slot"
    else:
        network_entry = network.plain_json(recipe)
        plan_entry = plan.plain(recipe)
        line = f"{recipe.cell}: {recipe.kind} cell"

    write(out / "network" / f"{recipe.cell}.json", json.dumps(network_entry, indent=1) + "\n")
    write(out / "plan" / f"{recipe.cell}.json", json.dumps(plan_entry, indent=1) + "\n")
    write(out / "stick" / f"{recipe.cell}.txt", grid.draw(plan_entry))
    return line


def has_series(tree):
    """Whether a pull-down tree holds a series node at any depth."""
    return isinstance(tree, dict) and (tree["op"] == SERIES or any(has_series(arg) for arg in tree["args"]))


def has_break(recipe, out):
    """Whether the built plan of a cell has a diffusion break in either row.

    A cell with no plan yet is listed too, so that a build from the list makes it.
    """
    path = out / "plan" / f"{recipe.cell}.json"
    if not path.exists():
        return True
    slots = json.loads(path.read_text()).get("slots", {})
    return any("break" in slot for row in slots.values() for slot in row)


def listed(recipe, kind, out):
    if kind == "series":
        return any(isinstance(stage, recipes.Stage) and has_series(stage.pulldown) for stage in recipe.stages)
    return has_break(recipe, out)


def load(path, units=None):
    """Recipes of a file, with the units of another file where one is given."""
    if units is None:
        return recipes.load(path)
    tables = {}
    for name in (path, units):
        with open(name, "rb") as handle:
            try:
                tables[name] = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise RecipeError(str(name), None, f"not TOML: {error}") from None
    if "units" in tables[path]:
        raise RecipeError(str(path), "units", f"the units are taken from {units}")
    return recipes.read({"units": tables[units].get("units"), **tables[path]})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build networks, plans and stick diagrams.")
    parser.add_argument("--recipes", default="cells/cells.toml")
    parser.add_argument("--units", help="take [units] from this recipe file, for a case set without its own")
    parser.add_argument("--out", default="build")
    parser.add_argument("--list", choices=("series", "breaks"),
                        help="print the cells whose pull-down holds a series node, or whose plan in OUT "
                             "has a diffusion break, and build nothing")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        library = load(args.recipes, args.units)
    except (RecipeError, OSError) as error:
        sys.exit(f"error: {error}")
    names = args.cells or list(library.recipes)
    unknown = [name for name in names if name not in library.recipes]
    if unknown:
        sys.exit(f"error: {unknown[0]} has no recipe in {args.recipes}")

    # An empty list fails, because make would take it as every cell.
    if args.list:
        chosen = [name for name in names if listed(library.recipes[name], args.list, Path(args.out))]
        if not chosen:
            sys.exit(f"error: no cell of {args.recipes} is listed by --list {args.list}")
        print(" ".join(chosen))
        return

    for name in names:
        try:
            print(build_cell(library.recipes[name], library.units, Path(args.out)))
        except RecipeError as error:
            sys.exit(f"error: {error}")
        except (ValueError, NotImplementedError) as error:
            sys.exit(f"error: {name}: {error}")


if __name__ == "__main__":
    main()
