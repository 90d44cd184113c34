# ----------------------------------------------------------------------------
# test_sizing.py
# Sized widths and cell widths of every cell and case
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from irstack import build
from irstack.layout import stack, template
from irstack.network import network, tree
from irstack.order import euler, plan

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "cells" / "cells.toml"
FILES = [LIBRARY, ROOT / "tests" / "cases" / "recipes.toml", ROOT / "tests" / "cases" / "expressions.toml"]


def logic_recipes():
    found = []
    for path in FILES:
        library = build.load(path, None if path == LIBRARY else LIBRARY)
        found += [(recipe, library.units) for recipe in library.recipes.values() if recipe.kind == "logic"]
    return found


RECIPES = logic_recipes()


def sized_widths(recipe, units):
    """Sized width (nm) of each device in each row, by device number, from the longest chain through it.

    Devices are numbered across the stages; a transmission gate is one unit device in each row.
    """
    bands = network.band_widths()
    unit = {"n": round(units["wn"] * 1000), "p": round(units["wp"] * 1000)}
    found = {}
    first = 0
    for stage in recipe.stages:
        if hasattr(stage, "on"):
            found[("n", first)], found[("p", first)] = unit["n"], unit["p"]
            first += 1
            continue
        written = tree.from_expression(stage.pulldown, first)
        pullup = written if stage.pullup == "mirror" else tree.dual(written)
        trees = {"n": tree.ordered(written, recipe.arrival), "p": tree.ordered(pullup, recipe.arrival)}
        for row, shape in trees.items():
            chains = tree.chain_lengths(shape)
            for leaf in tree.leaves(shape):
                found[(row, leaf.index)] = network.sized(chains[leaf.index], unit[row], bands[row], stage.drive)
        first += len(tree.leaves(written))
    return found


# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------


def test_every_file_holds_cases():
    assert len(RECIPES) >= 27 + 3


@pytest.mark.parametrize("recipe,units", RECIPES, ids=[recipe.cell for recipe, _ in RECIPES])
def test_no_device_wider_than_its_sized_width(recipe, units):
    built = network.build(recipe, units)
    sized = sized_widths(recipe, units)
    for device in built.devices:
        index = int(device.name[2:])
        limit = sized[(device.row, index)]
        assert device.w <= limit, device.name
        assert limit - device.w < device.fingers * network.GRID, device.name
        assert device.finger_w >= network.least_width(), device.name


DRIVE_ONE = [(recipe, units) for recipe, units in RECIPES
             if all(getattr(stage, "drive", 1) == 1 for stage in recipe.stages)]


@pytest.mark.parametrize("recipe,units", DRIVE_ONE, ids=[recipe.cell for recipe, _ in DRIVE_ONE])
def test_drive_one_folds_nothing(recipe, units):
    built = network.build(recipe, units)
    assert all(device.fingers == 1 for device in built.devices)


# ----------------------------------------------------------------------------
# Cell width
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell", ["hv_nand3_1", "hv_nor3_1"])
def test_three_input_stack_takes_at_most_seven_tracks(cell):
    recipe, units = next((recipe, units) for recipe, units in RECIPES if recipe.cell == cell)
    built = network.build(recipe, units)
    order = euler.search({"n": built.nmos, "p": built.pmos}, recipe.inputs)
    layout = plan.build(built, order)
    tracks = stack.column_tracks(layout["columns"], layout["slots"])
    width = stack.cell_width(tracks)
    assert width <= 7 * template.TRACK_X, f"{cell} is {width / template.TRACK_X:g} tracks wide"


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------


def test_case_file_with_its_own_units_is_refused(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[units]\nwn = 0.3\nwp = 1.08\nl = 0.45\n\n[hv_x_1]\ninputs = ["A"]\noutput = "Y"\npulldown = "A"\n')
    with pytest.raises(build.RecipeError, match="units are taken from"):
        build.load(path, LIBRARY)


def test_garbled_case_file_is_refused(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text("[hv_x_1\n")
    with pytest.raises(build.RecipeError, match="not TOML"):
        build.load(path, LIBRARY)


def test_units_file_without_units_is_refused(tmp_path):
    units = tmp_path / "units.toml"
    units.write_text('[hv_y_1]\ninputs = ["A"]\noutput = "Y"\npulldown = "A"\n')
    with pytest.raises(build.RecipeError, match="units"):
        build.load(ROOT / "tests" / "cases" / "expressions.toml", units)
