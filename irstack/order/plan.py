# ----------------------------------------------------------------------------
# plan.py
# Gate columns and diffusion slots for the layout
# ----------------------------------------------------------------------------

from collections import Counter

from irstack.order import euler

SUPPLIES = ("VDD", "VSS")


def slots_of(columns, row):
    """Diffusion slots of one row: slot k lies left of column k."""
    steps = [column[row] for column in columns]
    slots = [steps[0].start]
    for before, after in zip(steps, steps[1:]):
        slots.append(("break", before.end, after.start) if after.broken else before.end)
    slots.append(steps[-1].end)
    return slots


def contacted(slots, outputs, gates):
    """Nets that need a contact: supplies, outputs, gate nets and nets met more than once."""
    seen = Counter()
    for row in slots.values():
        for slot in row:
            for net in (slot[1:] if isinstance(slot, tuple) else (slot,)):
                seen[net] += 1
    return {net for net, count in seen.items() if count > 1 or net in SUPPLIES or net in outputs or net in gates}


def build(network, order):
    """The layout plan of a cell from its order."""
    rows = {row: slots_of(order.columns, row) for row in euler.ROWS}
    gates = {column[row].kind.gate for column in order.columns for row in euler.ROWS}
    wired = contacted(rows, network.outputs, gates)

    def slot_json(slot):
        if isinstance(slot, tuple):
            return {"break": [slot[1], slot[2]]}
        return {"net": slot, "contact": slot in wired}

    return {
        "cell": network.cell,
        "kind": "logic",
        "ports": network.ports,
        "inputs": network.inputs,
        "outputs": network.outputs,
        "order": {"method": order.method, "expansions": order.expansions, "breaks": order.slot_breaks},
        "columns": [
            {row: {"gate": column[row].kind.gate, "w": column[row].kind.w / 1000, "device": column[row].kind.device} for row in euler.ROWS}
            for column in order.columns
        ],
        "slots": {row: [slot_json(slot) for slot in rows[row]] for row in euler.ROWS},
    }


def plain(recipe):
    """Tap and fill cells."""
    entry = {"cell": recipe.cell, "kind": recipe.kind, "ports": ["VDD", "VSS"]}
    if recipe.kind == "fill":
        entry["sites"] = recipe.sites
    return entry
