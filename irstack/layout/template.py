# ----------------------------------------------------------------------------
# template.py
# Row template of the irstack HV cells
# ----------------------------------------------------------------------------
#
# Standard library only: this module is imported inside KLayout and in .venv.
# Lengths are integers in nm (the GDS database unit is 1 nm).

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree

# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------


def kit_klayout_dir():
    """The kit's KLayout folder, from KLAYOUT_PATH or PDK_ROOT."""
    for path in os.environ.get("KLAYOUT_PATH", "").split(":"):
        if path and os.path.isfile(os.path.join(path, "tech", "sg13g2.lyp")):
            return path
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    if root and os.path.isfile(os.path.join(path, "tech", "sg13g2.lyp")):
        return path
    raise RuntimeError("the kit's KLayout folder was not found: set PDK_ROOT or KLAYOUT_PATH")


def load_kit_json(relative_path, key):
    path = os.path.join(kit_klayout_dir(), relative_path)
    try:
        with open(path) as handle:
            table = json.load(handle)[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"the kit's {key} could not be read from {path}: {error!r}") from error
    if not isinstance(table, dict):
        raise RuntimeError(f"the kit's {key} in {path} is not a table")
    return table


def load_rules():
    """Rule values of the kit's DRC deck, in um."""
    return load_kit_json(os.path.join("tech", "drc", "rule_decks", "sg13g2_tech_default.json"), "drc_rules")


def load_pcell_params():
    """Technology parameters of the kit's device PCells, in um."""
    return load_kit_json(os.path.join("python", "sg13g2_pycell_lib", "sg13g2_tech.json"), "techParams")


def rule_length(rules, name):
    """The kit rule `name` (such as 'NW_c1'), in nm."""
    value = rules.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"the kit's rules give no readable {name} ({value!r})")
    return nm(value)


def least_width(device, params=None):
    """Least width of an HV device PCell ('nmosHV' or 'pmosHV'), in nm."""
    params = load_pcell_params() if params is None else params
    text = params.get(f"{device}_minW")
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*u\s*", str(text))
    if not match:
        raise ValueError(f"the kit gives no readable {device}_minW ({text!r})")
    return nm(float(match.group(1)))


def load_layers():
    """Layer numbers by kit name, such as 'Metal1.pin', from the kit's layer properties."""
    path = os.path.join(kit_klayout_dir(), "tech", "sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuntimeError(f"the kit's layer properties could not be read from {path}: {error!r}") from error

    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0].strip()
        if "." in name and "/" in source:
            layer, datatype = source.split("/")
            layers[name] = (int(layer), int(datatype))
    if not layers:
        raise RuntimeError(f"the kit's layer properties in {path} name no layer")
    return layers


def nm(value_um):
    return int(round(value_um * 1000))


# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------
#
# These are chosen within the bounds of the kit rules named beside them.
# signoff's drc and abutment runs hold the drawn result.

SITE_NAME      = "HvCoreSite"
TRACK_X        = 480    # V1.a, V1.b, V1.c and Mn.b from below
TRACK_Y        = 420    # V1.a, V1.b, V1.c and Mn.b from below
TRACKS         = 12
RAIL_W         = 440    # M1.a from below
BAND_INSET     = 420    # Act.b across flipped rows, pSD.i1 at the VDD edge
NWELL_OVERHANG = 240    # NW.c1 around the PMOS band from below

# The PMOS band holds a two-high chain of unit PMOS (2 x 1.08 um) with
# 0.10 um to spare, so a small move of the balance bench folds nothing.
P_BAND_HEIGHT  = 2260

SITE_W         = TRACK_X
HEIGHT         = TRACKS * TRACK_Y
TRACK_X_OFFSET = TRACK_X // 2
TRACK_Y_OFFSET = TRACK_Y // 2


# ----------------------------------------------------------------------------
# Values from the kit's rules
# ----------------------------------------------------------------------------


def derive_values(rules):
    """Template values that follow from the kit's `rules`, in nm, by name."""

    def rule(name):
        return rule_length(rules, name)

    def half(name):
        return (rule(name) + 1) // 2

    # bands, gap of NW.d1 plus NW.c1
    p_band = (HEIGHT - BAND_INSET - P_BAND_HEIGHT, HEIGHT - BAND_INSET)
    n_band = (BAND_INSET, p_band[0] - rule("NW_c1") - rule("NW_d1"))
    nwell  = (n_band[1] + rule("NW_d1"), HEIGHT + NWELL_OVERHANG)

    # pSD starts with the NWell, between pSD.j1 off the NMOS band and
    # pSD.i1 below the PMOS band, and stops at the VDD edge.
    psd = (nwell[0], HEIGHT)

    return {
        "GATE_L":          max(rule("Gat_a3"), rule("Gat_a4")),
        "N_BAND":          n_band,
        "P_BAND":          p_band,
        "NWELL_Y":         nwell,
        "PSD_Y":           psd,
        "ACTIV_MARGIN":    half("Act_b"),
        "POLY_MARGIN":     half("Gat_b"),
        "METAL1_MARGIN":   half("M1_b"),
        "TIE_INSET_NWELL": rule("NW_e1"),
        "TIE_INSET_TGO":   rule("TGO_a"),
    }


DERIVED         = derive_values(load_rules())

GATE_L          = DERIVED["GATE_L"]
N_BAND          = DERIVED["N_BAND"]
P_BAND          = DERIVED["P_BAND"]
NWELL_Y         = DERIVED["NWELL_Y"]
PSD_Y           = DERIVED["PSD_Y"]
ACTIV_MARGIN    = DERIVED["ACTIV_MARGIN"]
POLY_MARGIN     = DERIVED["POLY_MARGIN"]
METAL1_MARGIN   = DERIVED["METAL1_MARGIN"]
TIE_INSET_NWELL = DERIVED["TIE_INSET_NWELL"]
TIE_INSET_TGO   = DERIVED["TIE_INSET_TGO"]
