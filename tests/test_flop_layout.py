# ----------------------------------------------------------------------------
# test_flop_layout.py
# Layout of the flip-flop from its search order
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from irstack import build
from irstack.layout import draw, route, stack, template
from irstack.network import network
from irstack.order import euler, plan
from irstack.views import lef

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def flop():
    """Network, plan, wiring and drawn layout of hv_dfrbp_1, its search order taken as found."""
    library = build.load(ROOT / "cells" / "cells.toml")
    built = network.build(library.recipes["hv_dfrbp_1"], library.units)
    order = euler.search({"n": built.nmos, "p": built.pmos}, built.inputs, split=True)
    entry = plan.build(built, order)
    geometry, wiring, _, pins = route.wire_plan(entry, template.load_rules())
    layout, note = draw.draw_cell(entry)
    return {"network": network.to_json(built, library.units), "plan": entry, "geometry": geometry,
            "wiring": wiring, "pins": pins, "layout": layout, "note": note}


def region(layout, name):
    index = layout.find_layer(*template.load_layers()[name])
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_flop_draws(flop):
    assert flop["layout"].top_cell().name == "hv_dfrbp_1"
    assert flop["note"].startswith("hv_dfrbp_1: wired on Metal1 and Metal2, ")
    jumpers = flop["wiring"].jumpers()
    assert jumpers > 0 and f"{jumpers} Metal2 jumpers" in flop["note"]
    assert flop["geometry"].width == 37 * template.TRACK_X


def test_every_split_column_has_two_poly_pieces(flop):
    columns = flop["plan"]["columns"]
    split = [index for index, column in enumerate(columns) if column["n"]["gate"] != column["p"]["gate"]]
    assert len(split) == 4
    poly = region(flop["layout"], "GatPoly.drawing")
    for index in range(len(columns)):
        x = stack.track_x(flop["geometry"].tracks[index])
        pieces = [piece for piece in poly.each() if piece.bbox().left < x < piece.bbox().right]
        assert len(pieces) == (2 if index in split else 1), index

    # one poly contact for each gate group, two in a split column
    contacts = region(flop["layout"], "Cont.drawing") & poly
    assert contacts.count() == len(flop["geometry"].groups)


def test_every_pin_keeps_two_free_landings(flop):
    assert flop["pins"] == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    for pin in flop["pins"]:
        assert len(flop["wiring"].router.free_landings(pin)) >= 2, pin


def test_jumpers_are_obstructions_in_the_lef(flop, tmp_path):
    gds = tmp_path / "hv_dfrbp_1.gds"
    draw.write(flop["layout"], str(gds))
    text = lef.cell_lef(str(gds), flop["network"])
    obstructions = text[text.index("  OBS"):]
    assert "LAYER Metal2 ;" in obstructions
    assert "PIN D\n    DIRECTION INPUT ;" in text and "ANTENNADIFFAREA" in text.split("PIN D")[1].split("END D")[0]
