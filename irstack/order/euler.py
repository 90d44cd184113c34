# ----------------------------------------------------------------------------
# euler.py
# Common Euler trails of the NMOS and PMOS graphs
# ----------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass, field

ROWS = ("n", "p")
SUPPLIES = ("VDD", "VSS")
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
    split: bool = False
    across: int = None

    @property
    def split_columns(self):
        return sum(column["n"].kind.gate != column["p"].kind.gate for column in self.columns)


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


def search(graphs, gates, limit=SEARCH_LIMIT, split=False):
    """Gate columns that are trails in both graphs with the fewest diffusion breaks.

    Iterative deepening on the number of broken slots finds the fewest breaks
    while the expansions stay within `limit`. Past the limit, a greedy pass
    picks the columns one at a time and its order need not have the fewest
    breaks. With `split`, see _search_split.
    """
    remaining = {row: kinds_of(graphs[row]) for row in ROWS}
    order = gate_order(remaining, gates, split)
    if split:
        return _search_split(remaining, order, limit)

    state = {"expansions": 0}
    total = sum(remaining["n"].values())
    try:
        for allowed in range(total):
            found = _deepen(remaining, order, allowed, limit, state)
            if found is not None:
                return _result(found, "exhaustive", state["expansions"])
    except SearchLimit:
        pass
    return _result(_greedy(remaining, order), "greedy", state["expansions"])


def _search_split(remaining, order, limit):
    """Columns of a multi-stage cell, where a column may pair gates of two nets.

    The single row has few Metal1 tracks along it, so the search first
    holds down the count of signal nets that run across any slot, and then
    the breaks. For each such count the breaks are deepened until an order
    is found or until the break budget stopped no branch, past which more
    breaks cannot help.
    """
    state = {"expansions": 0}
    total = sum(remaining["n"].values())
    nets = {net for row in ROWS for kind in remaining[row] for net in _signal_nets(kind)}
    try:
        for across in range(1, len(nets) + 1):
            for allowed in range(total):
                state["held"] = False
                found = _deepen_split(remaining, order, allowed, limit, state, across=across)
                if found is not None:
                    return _result(found, "exhaustive", state["expansions"], True, across)
                if not state["held"]:
                    break
    except SearchLimit:
        pass
    return _result(_greedy_split(remaining, order), "greedy", state["expansions"], True)


def gate_order(remaining, gates, split):
    """Gate nets in the order the search tries them: the inputs as given, then the rest by name."""
    labels = {row: Counter(kind.gate for kind in remaining[row].elements()) for row in ROWS}
    if split:
        sizes = {row: sum(labels[row].values()) for row in ROWS}
        if sizes["n"] != sizes["p"]:
            raise ValueError(f"the NMOS and PMOS graphs hold {sizes['n']} and {sizes['p']} fingers, "
                             "which do not pair into columns")
    elif labels["n"] != labels["p"]:
        raise ValueError(f"the NMOS and PMOS graphs hold different gate columns: {dict(labels['n'])} against {dict(labels['p'])}")
    every = labels["n"] | labels["p"]
    return [gate for gate in gates if gate in every] + sorted(set(every) - set(gates))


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


class _Row:
    """The fingers of one row as numbered kinds, with node degrees kept as they are taken."""

    def __init__(self, counter, order):
        rank = {gate: index for index, gate in enumerate(order)}
        self.kinds = sorted(counter, key=lambda kind: (rank[kind.gate], kind.device, kind.ends))
        self.count = [counter[kind] for kind in self.kinds]
        self.degree = Counter()
        for kind, number in zip(self.kinds, self.count):
            for node in kind.ends:
                self.degree[node] += number
        self.odd = sum(value % 2 for value in self.degree.values())
        self.left = sum(self.count)

    def take(self, index, step):
        self.count[index] -= step
        self.left -= step
        for node in self.kinds[index].ends:
            self.odd -= self.degree[node] % 2
            self.degree[node] -= step
            self.odd += self.degree[node] % 2

    def bound(self, end):
        """breaks_needed on the fingers left."""
        if not self.left:
            return 0
        trails = max(1, self.odd // 2)
        if end is None:
            return trails - 1
        free_start = self.degree[end] % 2 == 1 or (not self.odd and self.degree[end] > 0)
        return trails - 1 if free_start else trails

    def moves(self, end, allow_break):
        """(kind index, start, end, broken) in the order of row_moves."""
        found = []
        for index, kind in enumerate(self.kinds):
            if self.count[index] <= 0:
                continue
            a, b = kind.ends
            if end is None:
                found += [(index, a, b, False), (index, b, a, False)]
                continue
            if end in kind.ends:
                found.append((index, end, b if end == a else a, False))
            if allow_break:
                found += [(index, a, b, True), (index, b, a, True)]
        return found


def _deepen_split(start, order, allowed, limit, state, found=None, count=1, across=None):
    """_deepen where a column may pair any NMOS finger with any PMOS finger.

    No slot may have more than `across` signal nets that are begun and not
    yet finished. Unbroken pairs come first and, among them, pairs of one
    gate net. A state that led to no order is remembered, because many
    column orders reach the same fingers left and the same row ends.
    """
    rows = {row: _Row(start[row], order) for row in ROWS}
    signals = {row: [_signal_nets(kind) for kind in rows[row].kinds] for row in ROWS}
    total = Counter()
    for row in ROWS:
        for nets, number in zip(signals[row], rows[row].count):
            for net in nets:
                total[net] += number
    used = Counter()
    begun = [0]
    columns = []
    dead = set()

    def take(nets, step):
        for net in nets:
            before = used[net]
            after = used[net] = before + step
            begun[0] += (0 < after < total[net]) - (0 < before < total[net])

    def opened(nets):
        """Change of the begun nets if `nets` were taken."""
        change = 0
        for net, number in Counter(nets).items():
            before = used[net]
            change += (0 < before + number < total[net]) - (0 < before < total[net])
        return change

    def visit(ends, slot_breaks):
        state["expansions"] += 1
        if state["expansions"] > limit:
            raise SearchLimit()
        if not rows["n"].left and not rows["p"].left:
            if found is None:
                return True
            found.append(_steps(rows, columns))
            return len(found) >= count
        bound = max(rows[row].bound(ends[row]) for row in ROWS)
        if slot_breaks + bound > allowed:
            state["held"] = True
            return False
        key = (tuple(rows["n"].count), tuple(rows["p"].count), ends["n"], ends["p"], slot_breaks)
        if key in dead:
            return False
        before = len(found) if found is not None else 0

        can_break = slot_breaks < allowed
        if not can_break:
            state["held"] = True
        # The nets across the next slot depend on the two kinds alone, so
        # each pair of kinds is judged once and a pair over the limit is
        # never taken.
        fits = {}
        buckets = ([], [], [], [])
        moves_p = rows["p"].moves(ends["p"], can_break)
        gates_n, gates_p = rows["n"].kinds, rows["p"].kinds
        for move_n in rows["n"].moves(ends["n"], can_break):
            gate = gates_n[move_n[0]].gate
            for move_p in moves_p:
                pair = (move_n[0], move_p[0])
                if pair not in fits:
                    fits[pair] = across is None or begun[0] + opened(signals["n"][pair[0]] + signals["p"][pair[1]]) <= across
                if not fits[pair]:
                    continue
                broken = move_n[3] or move_p[3]
                buckets[2 * broken + (gates_p[move_p[0]].gate != gate)].append((move_n, move_p))
        for bucket in buckets:
            for move_n, move_p in bucket:
                rows["n"].take(move_n[0], 1)
                rows["p"].take(move_p[0], 1)
                take(signals["n"][move_n[0]], 1)
                take(signals["p"][move_p[0]], 1)
                columns.append((move_n, move_p))
                if visit({"n": move_n[2], "p": move_p[2]}, slot_breaks + (move_n[3] or move_p[3])):
                    return True
                columns.pop()
                take(signals["n"][move_n[0]], -1)
                take(signals["p"][move_p[0]], -1)
                rows["n"].take(move_n[0], -1)
                rows["p"].take(move_p[0], -1)
        if found is None or len(found) == before:
            dead.add(key)
        return False

    if not visit({"n": None, "p": None}, 0):
        return None
    return columns if found is not None else _steps(rows, columns)


def _steps(rows, columns):
    """Columns of Steps from the search's (kind index, start, end, broken) moves."""
    return [{row: Step(rows[row].kinds[move[0]], move[1], move[2], move[3]) for row, move in zip(ROWS, pair)}
            for pair in columns]


def _signal_nets(kind):
    """Nets of a finger other than the supplies, each once."""
    return [net for net in dict.fromkeys((*kind.ends, kind.gate)) if net not in SUPPLIES]


def row_moves(remaining, order, end, allow_break):
    """Every way a row can take the next column, gate by gate in `order`."""
    return [step for gate in order for step in moves(remaining, gate, end, allow_break)]


def candidates(graphs, gates, found, count=CANDIDATES, limit=SEARCH_LIMIT):
    """Up to `count` orders with the break count of `found`, the search's own order first.

    An order from the greedy pass has no rivals. Otherwise the exhaustive
    search is run again at the break count it found and its first `count`
    orders are taken, in the order the search meets them.
    """
    if found.method != "exhaustive" or count <= 1:
        return [found]
    remaining = {row: kinds_of(graphs[row]) for row in ROWS}
    order = gate_order(remaining, gates, found.split)
    state = {"expansions": 0}
    orders = []
    try:
        if found.split:
            _deepen_split(remaining, order, found.slot_breaks, limit, state, orders, count, found.across)
        else:
            _deepen(remaining, order, found.slot_breaks, limit, state, orders, count)
    except SearchLimit:
        pass
    if not orders:
        return [found]
    return [_result(columns, found.method, found.expansions, found.split, found.across) for columns in orders]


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


def _greedy_split(start, order):
    """_greedy where each row takes its own first unbroken move, the PMOS row one of the NMOS gate where it can."""
    remaining = {row: Counter(start[row]) for row in ROWS}
    ends = {"n": None, "p": None}
    columns = []
    while any(+remaining[row] for row in ROWS):
        options = {row: row_moves(remaining[row], order, ends[row], True) for row in ROWS}
        if not options["n"] or not options["p"]:
            raise ValueError("the greedy order found no column to place")
        step_n = min(options["n"], key=lambda item: item.broken)
        step_p = min(options["p"], key=lambda item: (item.broken, item.kind.gate != step_n.kind.gate))
        for row, step in (("n", step_n), ("p", step_p)):
            remaining[row][step.kind] -= 1
            ends[row] = step.end
        columns.append({"n": step_n, "p": step_p})
    return columns


def _result(columns, method, expansions, split=False, across=None):
    breaks = {row: sum(column[row].broken for column in columns) for row in ROWS}
    slots = sum(any(column[row].broken for row in ROWS) for column in columns)
    return Order(columns, method, expansions, slots, breaks, split, across)
