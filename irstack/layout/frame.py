# ----------------------------------------------------------------------------
# frame.py
# Rails, wells, implants and outline of a row cell
# ----------------------------------------------------------------------------

import klayout.db as db

from irstack.layout import template

LAYER_NAMES = [
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin",
    "Metal1.text", "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "NWell.drawing", "pSD.drawing", "ThickGateOx.drawing", "nBuLay.drawing",
    "prBoundary.boundary",
]


def layer_indices(layout):
    """Layout layer indices by kit name."""
    numbers = template.load_layers()
    return {name: layout.layer(*numbers[name]) for name in LAYER_NAMES}


def label(cell, layers, name, x, y, layer="Metal1"):
    cell.shapes(layers[f"{layer}.text"]).insert(db.Text(name, db.Trans(x, y)))


def pin(cell, layers, name, boxes, layer="Metal1"):
    """Pin shapes on the drawing and pin purposes, with one label inside the first box."""
    for box in boxes:
        cell.shapes(layers[f"{layer}.drawing"]).insert(box)
        cell.shapes(layers[f"{layer}.pin"]).insert(box)
    first = boxes[0]
    label(cell, layers, name, first.center().x, first.center().y, layer)


def draw_frame(cell, layers, width, psd=True):
    """Outline, thick oxide, NWell, pSD and both rails of a cell `width` nm wide."""
    height = template.HEIGHT
    half = template.RAIL_W // 2
    cell.shapes(layers["prBoundary.boundary"]).insert(db.Box(0, 0, width, height))
    cell.shapes(layers["ThickGateOx.drawing"]).insert(db.Box(0, 0, width, height))
    cell.shapes(layers["NWell.drawing"]).insert(db.Box(0, template.NWELL_Y[0], width, template.NWELL_Y[1]))
    if psd:
        cell.shapes(layers["pSD.drawing"]).insert(db.Box(0, template.PSD_Y[0], width, template.PSD_Y[1]))

    # rails
    pin(cell, layers, "VSS", [db.Box(0, -half, width, half)])
    pin(cell, layers, "VDD", [db.Box(0, height - half, width, height + half)])
