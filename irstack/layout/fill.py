# ----------------------------------------------------------------------------
# fill.py
# Filler cell of the irstack HV rows
# ----------------------------------------------------------------------------

from irstack.layout import frame
from irstack.layout import template


def draw(layout, cell, plan, layers):
    if plan.get("kind") != "fill":
        raise ValueError(f"{plan.get('cell')}: plan of kind {plan.get('kind')!r} given to the filler")
    if plan.get("ports") != ["VDD", "VSS"]:
        raise ValueError(f"{plan.get('cell')}: a filler has ports VDD VSS, the plan gives {plan.get('ports')}")
    sites = plan.get("sites")
    if type(sites) is not int or sites < 1:
        raise ValueError(f"{plan.get('cell')}: filler sites must be a positive whole number, not {sites!r}")

    frame.draw_frame(cell, layers, sites * template.SITE_W)
