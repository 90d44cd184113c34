# ----------------------------------------------------------------------------
# rank.py
# Gate orders ranked by their in-cell wiring
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from irstack.layout import route, stack, template
from irstack.order import euler, plan


# Cells with split gate columns route slowly (about 4 s a candidate for
# hv_dfrbp_1), so they rank fewer candidates: 8 give the flop 10 jumpers in
# 33 s, where 48 give 8 jumpers in 270 s.
SPLIT_CANDIDATES = 8


@dataclass
class Choice:
    order: euler.Order
    plan: dict
    place: int
    candidates: int
    jumpers: int = None
    limit: int = euler.CANDIDATES

    def note(self):
        """The ranking's part of the build log line."""
        counted = f"{self.candidates} candidate{'' if self.candidates == 1 else 's'}"
        if self.candidates == self.limit:
            counted += " (the limit)"
        if self.jumpers is None:
            return f"none of {counted} wires, the first is kept"
        if self.jumpers == 0:
            return f"candidate {self.place + 1} of {counted} wires on Metal1 alone"
        return (f"none of {counted} wires on Metal1 alone, candidate {self.place + 1} "
                f"takes the fewest Metal2 jumpers ({self.jumpers})")


def jumpers(entry, rules, stages):
    """Metal2 jumpers of a plan's wiring, or None where the router cannot wire it in `stages`."""
    try:
        wiring = route.wire_plan(entry, rules, stages)[1]
    except (route.RouteError, stack.PlanError):
        return None
    return wiring.jumpers()


def choose(network, found, count=euler.CANDIDATES, rules=None):
    """The first candidate that wires on Metal1 alone, else the first with the fewest jumpers.

    The candidates are the orders with the break count of `found`, in the
    order the search meets them, so `found` itself is tried first. The
    second pass, with Metal2, stops at the first candidate that needs one
    jumper, since none needs fewer.
    """
    rules = template.load_rules() if rules is None else rules
    graphs = {"n": network.nmos, "p": network.pmos}
    orders = euler.candidates(graphs, network.inputs, found, count)
    entries = [plan.build(network, order) for order in orders]

    for place, entry in enumerate(entries):
        if jumpers(entry, rules, (False,)) == 0:
            return Choice(orders[place], entry, place, len(orders), 0, count)

    best = None
    for place, entry in enumerate(entries):
        needed = jumpers(entry, rules, (True,))
        if needed is None:
            continue
        if best is None or needed < best.jumpers:
            best = Choice(orders[place], entry, place, len(orders), needed, count)
        if needed <= 1:
            break
    if best is None:
        return Choice(found, entries[0], 0, len(orders), limit=count)
    return best
