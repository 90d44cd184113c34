# ----------------------------------------------------------------------------
# tap.py
# Well and substrate ties of hv_tap
# ----------------------------------------------------------------------------

import klayout.db as db

from irstack.layout import frame
from irstack.layout import template

SITES                = 4
GRID                 = 5
SUBSTRATE_TIE_LENGTH = 520
KIT_LIBRARY          = "SG13_dev"
COPIED_LAYERS        = ["Activ.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing"]


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------


def snap(value):
    return value // GRID * GRID


def contact_array(cell, layers, activ, rules):
    """Cont centred in the Activ box, placed as the kit's tie PCells place it; returns the array's extent."""
    size = template.nm(rules["Cnt_a"])
    over = template.nm(rules["Cnt_c"])

    def count(length, space):
        return (length - 2 * over + space) // (size + space)

    space = template.nm(rules["Cnt_b"])
    columns, rows = count(activ.width(), space), count(activ.height(), space)
    if min(columns, rows) >= rules["Cnt_b1_nr"]:
        space = template.nm(rules["Cnt_b1"])
        columns, rows = count(activ.width(), space), count(activ.height(), space)
    if columns < 1 or rows < 1:
        raise ValueError(f"tie Activ {activ} holds no contact")

    pitch = size + space
    left = activ.left + snap((activ.width() - columns * pitch + space) // 2)
    bottom = activ.bottom + snap((activ.height() - rows * pitch + space) // 2)
    for row in range(rows):
        for column in range(columns):
            x = left + column * pitch
            y = bottom + row * pitch
            cell.shapes(layers["Cont.drawing"]).insert(db.Box(x, y, x + size, y + size))
    return db.Box(left, bottom, left + columns * pitch - space, bottom + rows * pitch - space)


def kit_tie(cell, layers, name, width, length, origin):
    """The kit's tie PCell `name`, copied flat with its Activ corner at origin; returns its Metal1 extent."""
    layout = cell.layout()
    if db.Library.library_by_name(KIT_LIBRARY) is None:
        raise RuntimeError(f"PCell library {KIT_LIBRARY} is not loaded: "
                           "run in KLayout with KLAYOUT_PATH set to the kit")
    variant = layout.create_cell(name, KIT_LIBRARY, {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u"})
    if variant is None:
        raise RuntimeError(f"{KIT_LIBRARY} has no PCell {name}")

    # Copy only the physical layers. The PCell's own labels and pin shapes
    # (sub!, well, TIE) would name the rail nets a second time.
    move = db.ICplxTrans(origin.x, origin.y)
    drawn = {}
    for key in COPIED_LAYERS:
        drawn[key] = db.Region(variant.begin_shapes_rec(layers[key])).transformed(move)
        if drawn[key].is_empty():
            raise RuntimeError(f"PCell {name} drew nothing on {key}")
        cell.shapes(layers[key]).insert(drawn[key])
    layout.delete_cell(variant.cell_index())
    return drawn["Metal1.drawing"].bbox()


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def draw(layout, cell, plan, layers):
    if plan.get("kind") != "tap":
        raise ValueError(f"{plan.get('cell')}: plan of kind {plan.get('kind')!r} given to the tap")
    if plan.get("ports") != ["VDD", "VSS"]:
        raise ValueError(f"{plan.get('cell')}: a tap has ports VDD VSS, the plan gives {plan.get('ports')}")

    rules = template.load_rules()
    width = SITES * template.SITE_W
    frame.draw_frame(cell, layers, width, psd=False)

    # nwell tie
    # Drawn here and not with ntap1. That PCell grows nBuLay 0.24 um past its
    # Activ, so two abutting taps would hold nBuLay 0.76 um apart (NBL.b 1.5 um).
    well_tie = db.Box(template.TIE_INSET_NWELL, template.NWELL_Y[0] + template.nm(rules["NW_e1"]),
                      width - template.TIE_INSET_NWELL, template.NWELL_Y[1] - template.nm(rules["NW_e1"]))
    cell.shapes(layers["Activ.drawing"]).insert(well_tie)
    contacts = contact_array(cell, layers, well_tie, rules)
    cell.shapes(layers["Metal1.drawing"]).insert(db.Box(
        contacts.left - template.nm(rules["M1_c"]), contacts.bottom - template.nm(rules["M1_c1"]),
        contacts.right + template.nm(rules["M1_c"]), template.HEIGHT))

    # pSD band with a window around the nwell tie
    band = db.Region(db.Box(0, template.PSD_Y[0], width, template.PSD_Y[1]))
    window = db.Region(well_tie.enlarged(template.nm(rules["pSD_d1"]), template.nm(rules["pSD_d1"])))
    cell.shapes(layers["pSD.drawing"]).insert(band - window)

    # substrate tie
    metal = kit_tie(cell, layers, "ptap1", width - 2 * template.TIE_INSET_TGO, SUBSTRATE_TIE_LENGTH,
                    db.Point(template.TIE_INSET_TGO, template.TIE_INSET_TGO))
    cell.shapes(layers["Metal1.drawing"]).insert(db.Box(metal.left, 0, metal.right, metal.top))
