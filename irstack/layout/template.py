# ----------------------------------------------------------------------------
# template.py
# Row template of the irstack HV cells
# ----------------------------------------------------------------------------
#
# Standard library only: this module is imported inside KLayout and in .venv.
# Lengths are integers in nm (the GDS database unit is 1 nm).

import json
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


def load_rules():
    """Rule values of the kit's DRC deck, in um."""
    path = os.path.join(kit_klayout_dir(), "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        return json.load(handle)["drc_rules"]


def load_pcell_params():
    """Technology parameters of the kit's device PCells, in um."""
    path = os.path.join(kit_klayout_dir(), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    with open(path) as handle:
        return json.load(handle)["techParams"]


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
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0].strip()
        if "." in name and "/" in source:
            layer, datatype = source.split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def nm(value_um):
    return int(round(value_um * 1000))


# ----------------------------------------------------------------------------
# Template values
# ----------------------------------------------------------------------------

SITE_NAME = "HvCoreSite"
SITE_W = 480
HEIGHT = 5040
TRACK_X = 480
TRACK_X_OFFSET = 240
TRACK_Y = 420
TRACK_Y_OFFSET = 210

RAIL_W = 440
GATE_L = 450

# The PMOS band holds a two-high chain of unit PMOS (2 x 1.08 um) with
# 0.10 um to spare, so a small move of the balance bench folds nothing.
N_BAND = (420, 1120)
P_BAND = (2360, 4620)
NWELL_Y = (1740, 5280)
PSD_Y = (1740, 5040)

ACTIV_MARGIN = 105
POLY_MARGIN = 90
METAL1_MARGIN = 90

TIE_INSET_NWELL = 620
TIE_INSET_TGO = 270


# ----------------------------------------------------------------------------
# Rule checks
# ----------------------------------------------------------------------------


def template_faults(rules=None):
    """Template values that a kit rule does not allow, as text; empty when all hold."""
    rules = rules or load_rules()

    def rule(name):
        return nm(rules[name])

    checks = [
        ("band gap", P_BAND[0] - N_BAND[1], rule("NW_d1") + rule("NW_c1")),
        ("NWell to NMOS band", NWELL_Y[0] - N_BAND[1], rule("NW_d1")),
        ("NWell below PMOS band", P_BAND[0] - NWELL_Y[0], rule("NW_c1")),
        ("NWell above PMOS band", NWELL_Y[1] - P_BAND[1], rule("NW_c1")),
        ("pSD above PFET gate", PSD_Y[1] - P_BAND[1], rule("pSD_i1")),
        ("pSD below PFET gate", P_BAND[0] - PSD_Y[0], rule("pSD_i1")),
        ("pSD to NFET gate", PSD_Y[0] - N_BAND[1], rule("pSD_j1")),
        ("NMOS band in flipped rows", 2 * N_BAND[0], rule("Act_b")),
        ("PMOS band in flipped rows", 2 * (HEIGHT - P_BAND[1]), rule("Act_b")),
        ("Activ side margin", 2 * ACTIV_MARGIN, rule("Act_b")),
        ("GatPoly side margin", 2 * POLY_MARGIN, rule("Gat_b")),
        ("Metal1 side margin", 2 * METAL1_MARGIN, rule("M1_b")),
        ("gate length", GATE_L, max(rule("Gat_a3"), rule("Gat_a4"))),
        ("rail width", RAIL_W, rule("M1_a")),
        ("tie inside NWell edge", TIE_INSET_NWELL, rule("NW_e1")),
        ("tie inside ThickGateOx edge", TIE_INSET_TGO, rule("TGO_a")),
    ]
    return [f"{name}: {value} nm, rule asks {least} nm" for name, value, least in checks if value < least]
