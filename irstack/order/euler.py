# ----------------------------------------------------------------------------
# euler.py
# Common Euler trails of the NMOS and PMOS graphs
# ----------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass, field

ROWS = ("n", "p")
SEARCH_LIMIT = 200000
CANDIDATES   = 48


class SearchLimit(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    """Interchangeable fingers: same ends, gate, device and width."""
    ends: tuple
    gate: str
    device: str
    w: int


@dataclass
class Step:
    kind: Kind
    start: str
    end: str
    broken: bool


@dataclass
class Order:
    columns: list
    method: str
    expansions: int
    slot_breaks: int = 0
    row_breaks: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Graph bookkeeping
# ----------------------------------------------------------------------------


def kinds_of(graph):
    found = Counter()
    for a, b, data in graph.edges(data=True):
        found[Kind(tuple(sorted((a, b))), data["gate"], data["device"], data["w"])] += 1
    return found


def odd_nodes(remaining):
    degree = Counter()
    for kind, count in remaining.items():
        for node in kind.ends:
            degree[node] += count
    return degree, [node for node, value in degree.items() if value % 2]


def breaks_needed(remaining, end):
    """Lower bound on the further breaks of a row, one trail for each pair of odd nodes."""
    if not +remaining:
        return 0
    degree, odd = odd_nodes(+remaining)
    trails = max(1, len(odd) // 2)
    if end is None:
        return trails - 1
    free_start = end in odd or (not odd and degree[end] > 0)
    return trails - 1 if free_start else trails


def moves(remaining, gate, end, allow_break):
    """Ways a row can take the next column of `gate`."""
    found = []
    for kind in sorted(remaining, key=lambda item: (item.device, item.ends)):
        if kind.gate != gate or remaining[kind] <= 0:
            continue
        a, b = kind.ends
        if end is None:
            found += [Step(kind, a, b, False), Step(kind, b, a, False)]
        else:
            if end in kind.ends:
                found.append(Step(kind, end, b if end == a else a, False))
            if allow_break:
                found += [Step(kind, a, b, True), Step(kind, b, a, True)]
    return found


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------


def search(graphs, gates, limit=SEARCH_LIMIT):
    """Gate columns that are trails in both graphs with the fewest diffusion breaks.

    Iterative deepening on the number of broken slots finds the fewest breaks
    while the expansions stay within `limit`. Past the limit, a greedy pass
    picks the columns one at a time and its order need not have the fewest
    breaks.
    """
    remaining = {row: kinds_of(graphs[row]) for row in ROWS}
    labels = {row: Counter(kind.gate for kind in remaining[row].elements()) for row in ROWS}
    if labels["n"] != labels["p"]:
        raise ValueError(f"the NMOS and PMOS graphs hold different gate columns: {dict(labels['n'])} against {dict(labels['p'])}")
    order = [gate for gate in gates if gate in labels["n"]] + sorted(set(labels["n"]) - set(gates))

    state = {"expansions": 0}
    total = sum(labels["n"].values())
    try:
        for allowed in range(total):
            found = _deepen(remaining, order, allowed, limit, state)
            if found is not None:
                return _result(found, "exhaustive", state["expansions"])
    except SearchLimit:
        pass
    return _result(_greedy(remaining, order), "greedy", state["expansions"])


def _deepen(start, order, allowed, limit, state, found=None, count=1):
    """Depth-first search for columns with at most `allowed` broken slots.

    With a list `found`, every complete order is appended to it and the
    search goes on until it holds `count` orders.
    """
    remaining = {row: Counter(start[row]) for row in ROWS}
    columns = []

    def visit(ends, slot_breaks):
        state["expansions"] += 1
        if state["expansions"] > limit:
            raise SearchLimit()
        if not any(+remaining[row] for row in ROWS):
            if found is None:
                return True
            found.append([dict(column) for column in columns])
            return len(found) >= count
        bound = max(breaks_needed(remaining[row], ends[row]) for row in ROWS)
        if slot_breaks + bound > allowed:
            return False
        for gate in order:
            if not any(kind.gate == gate and count > 0 for kind, count in remaining["n"].items()):
                continue
            for step_n in moves(remaining["n"], gate, ends["n"], slot_breaks < allowed):
                for step_p in moves(remaining["p"], gate, ends["p"], slot_breaks < allowed):
                    broken = step_n.broken or step_p.broken
                    if broken and slot_breaks >= allowed:
                        continue
                    remaining["n"][step_n.kind] -= 1
                    remaining["p"][step_p.kind] -= 1
                    columns.append({"n": step_n, "p": step_p})
                    if visit({"n": step_n.end, "p": step_p.end}, slot_breaks + broken):
                        return True
                    columns.pop()
                    remaining["n"][step_n.kind] += 1
                    remaining["p"][step_p.kind] += 1
        return False

    return columns if visit({"n": None, "p": None}, 0) else None


def candidates(graphs, gates, found, count=CANDIDATES, limit=SEARCH_LIMIT):
    """Up to `count` orders with the break count of `found`, the search's own order first.

    An order from the greedy pass has no rivals. Otherwise the exhaustive
    search is run again at the break count it found and its first `count`
    orders are taken, in the order the search meets them.
    """
    if found.method != "exhaustive" or count <= 1:
        return [found]
    remaining = {row: kinds_of(graphs[row]) for row in ROWS}
    labels = Counter(kind.gate for kind in remaining["n"].elements())
    order = [gate for gate in gates if gate in labels] + sorted(set(labels) - set(gates))
    state = {"expansions": 0}
    orders = []
    try:
        _deepen(remaining, order, found.slot_breaks, limit, state, orders, count)
    except SearchLimit:
        pass
    if not orders:
        return [found]
    return [_result(columns, found.method, found.expansions) for columns in orders]


def _greedy(start, order):
    """Each column takes the gate whose moves continue the most rows without a break.

    Ties go to the gate met first in the input order, and within a row to the
    first unbroken move. The greedy pass never looks ahead.
    """
    remaining = {row: Counter(start[row]) for row in ROWS}
    ends = {"n": None, "p": None}
    columns = []
    while any(+remaining[row] for row in ROWS):
        best = None
        for gate in order:
            options = {row: moves(remaining[row], gate, ends[row], True) for row in ROWS}
            if not options["n"] or not options["p"]:
                continue
            step = {row: min(options[row], key=lambda item: item.broken) for row in ROWS}
            score = sum(not step[row].broken for row in ROWS)
            if best is None or score > best[0]:
                best = (score, step)
        if best is None:
            raise ValueError("the greedy order found no column to place")
        step = best[1]
        for row in ROWS:
            remaining[row][step[row].kind] -= 1
            ends[row] = step[row].end
        columns.append(step)
    return columns


def _result(columns, method, expansions):
    breaks = {row: sum(column[row].broken for column in columns) for row in ROWS}
    slots = sum(any(column[row].broken for row in ROWS) for column in columns)
    return Order(columns, method, expansions, slots, breaks)
