# ----------------------------------------------------------------------------
# bisect.py
# Pass and fail edges of constraint trials
# ----------------------------------------------------------------------------

SEARCH_STEP = 32             # ps, first step away from a neighbour's edge
FIRST_STEP  = 256            # ps, first step of a table's first point
EXPANSIONS  = 10             # doublings of the step before the search gives up


class BracketError(ValueError):
    """A bracket or search that does not hold the edge between fail and pass.

    side is "below" when the low end passes and "above" when the high end
    fails.
    """

    def __init__(self, message, side=None):
        self.side = side
        super().__init__(message)


class Trials:
    """Pass or fail of whole-picosecond values, each value tried once."""

    def __init__(self, passes):
        self.passes = passes
        self.results = {}

    def __call__(self, value):
        if not isinstance(value, int) or isinstance(value, bool):
            raise TypeError(f"trial values are whole picoseconds, not {value!r}")
        if value not in self.results:
            self.results[value] = bool(self.passes(value))
        return self.results[value]

    @property
    def count(self):
        return len(self.results)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------


def bisect(trials, low, high, resolution=1):
    """Least passing value of a bracket whose low end fails and high end passes.

    Values pass from the edge upward. Each end is tried only when no trial
    inside the bracket has shown the side it lies on, so a bracket that holds
    the edge costs about log2((high - low) / resolution) trials.
    """
    if not isinstance(trials, Trials):
        trials = Trials(trials)
    if not (isinstance(resolution, int) and resolution >= 1):
        raise ValueError(f"the resolution must be a whole number of at least 1 ps, not {resolution!r}")
    if not high > low:
        raise BracketError(f"bracket {low} to {high} ps is empty")

    failing, passing = low, high
    while passing - failing > resolution:
        middle = (failing + passing) // 2
        if trials(middle):
            passing = middle
        else:
            failing = middle

    # ends that no trial inside confirmed
    if passing == high and not trials(high):
        raise BracketError(f"the edge lies above the bracket {low} to {high} ps", "above")
    if failing == low and trials(low):
        raise BracketError(f"the edge lies below the bracket {low} to {high} ps", "below")
    return passing


def search(trials, start, step=SEARCH_STEP, floor=None, expansions=EXPANSIONS):
    """Least passing value, searched outward from start in doubling steps.

    start is the neighbouring grid point's edge. The first trial is at start,
    the next one step away on the side the edge must lie, and each further
    one twice as far, until a trial falls on the other side. The bracket that
    the last two trials leave is then bisected. floor is the least value the
    bench can build; an edge at or below it is refused.
    """
    if not isinstance(trials, Trials):
        trials = Trials(trials)
    if floor is not None and start < floor:
        start = floor

    passed = trials(start)
    last, offset = start, step
    for _ in range(expansions):
        probe = start - offset if passed else start + offset
        if floor is not None and probe < floor:
            probe = floor
        if trials(probe) != passed:
            low, high = (probe, last) if passed else (last, probe)
            return bisect(trials, low, high)
        if probe == floor:
            raise BracketError(f"the trial passes at the floor of {floor} ps", "below")
        last, offset = probe, offset * 2
    side = "below" if passed else "above"
    raise BracketError(f"no edge within {offset // 2} ps {side} {start} ps", side)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------


def snake(rows, columns):
    """Grid points in row order, every other row reversed, so each follows a neighbour."""
    order = []
    for i in range(rows):
        cells = range(columns) if i % 2 == 0 else reversed(range(columns))
        order += [(i, j) for j in cells]
    return order


def predict(edges, point, previous):
    """Start of a point's search: the last point's edge moved by the same step
    one row or column back, where that step is known."""
    i, j = point
    last_i, last_j = previous
    base = edges[last_i][last_j]
    if i == last_i:
        if i > 0:
            return base + edges[i - 1][j] - edges[i - 1][last_j]
        back = 2 * last_j - j
        if 0 <= back < len(edges[i]) and edges[i][back] is not None:
            return base + edges[i][last_j] - edges[i][back]
        return base
    if last_i > 0:
        return base + edges[last_i][j] - edges[last_i - 1][j]
    return base


def table(trials_at, rows, columns, first=0, floor=None):
    """Edge of every grid point, each search starting from its neighbour's edge.

    trials_at(i, j) gives the Trials of one grid point. The first point
    starts at first with a wide step, every later one at predict() with a
    narrow step.
    """
    edges = [[None] * columns for _ in range(rows)]
    counts = [[0] * columns for _ in range(rows)]
    previous = None
    for i, j in snake(rows, columns):
        trials = trials_at(i, j)
        if previous is None:
            edge = search(trials, first, FIRST_STEP, floor)
        else:
            edge = search(trials, predict(edges, (i, j), previous), SEARCH_STEP, floor)
        edges[i][j], counts[i][j] = edge, trials.count
        previous = (i, j)
    return edges, counts


def worst(values):
    """Entry by entry, the greatest of several equal-length lists of edges."""
    if not values:
        raise ValueError("no edges to take the worst of")
    if any(len(value) != len(values[0]) for value in values):
        raise ValueError("edge lists of unlike length")
    return [max(column) for column in zip(*values)]
