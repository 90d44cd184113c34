# ----------------------------------------------------------------------------
# route.py
# In-cell grid router on Metal1 and Metal2
# ----------------------------------------------------------------------------
#
# Standard library only. Boxes are (left, bottom, right, top) tuples in nm,
# nodes are (layer, column, row) on the cell's track grid.

import heapq
import math

from irstack.layout import template

METAL1 = "Metal1"
METAL2 = "Metal2"
VIA1   = "Via1"
LAYERS = (METAL1, METAL2)


class RouteError(RuntimeError):
    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


class Rules:
    """Wiring rules in nm.

    Wires are as wide as a Via1 landing (V1.a plus V1.c on both sides), and
    horizontal wire ends run on by the V1.c1 endcap, so that every node that
    a horizontal wire reaches can take a via.
    """

    def __init__(self, rules=None):
        rules = rules or template.load_rules()

        def rule(name):
            return template.nm(rules[name])

        self.via_half   = rule("V1_a") // 2
        self.half_width = self.via_half + rule("V1_c")
        self.end        = self.via_half + rule("V1_c1")
        self.space      = {METAL1: rule("M1_b"), METAL2: rule("Mn_b"), VIA1: rule("V1_b")}
        self.wide_space = {METAL1: rule("M1_e"), METAL2: rule("Mn_e")}
        self.margin     = {METAL1: template.METAL1_MARGIN, METAL2: (rule("Mn_b") + 1) // 2}
        self.area       = round(rules["M1_d"] * 1e6)


class Grid:
    """Track grid of a cell `width` nm wide; rows 0 and 11 lie under the rails and are left out."""

    def __init__(self, width):
        self.width = width
        self.columns = (width - template.TRACK_X_OFFSET + template.TRACK_X - 1) // template.TRACK_X
        self.rows = list(range(1, template.HEIGHT // template.TRACK_Y - 1))

    def x(self, column):
        return template.TRACK_X_OFFSET + template.TRACK_X * column

    def y(self, row):
        return template.TRACK_Y_OFFSET + template.TRACK_Y * row

    def nodes_in(self, box, layer=METAL1):
        left, bottom, right, top = box
        found = []
        for row in self.rows:
            for column in range(self.columns):
                if left <= self.x(column) <= right and bottom <= self.y(row) <= top:
                    found.append((layer, column, row))
        return found


# ----------------------------------------------------------------------------
# Box geometry
# ----------------------------------------------------------------------------


def distance(first, second):
    dx = max(0, first[0] - second[2], second[0] - first[2])
    dy = max(0, first[1] - second[3], second[1] - first[3])
    return math.hypot(dx, dy)


def joined(first, second):
    """True where two boxes overlap or share an edge of some length."""
    dx = min(first[2], second[2]) - max(first[0], second[0])
    dy = min(first[3], second[3]) - max(first[1], second[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def gap(first, second):
    """The box between two boxes that do not overlap."""
    def between(low1, high1, low2, high2):
        if high1 < low2:
            return high1, low2
        if high2 < low1:
            return high2, low1
        return max(low1, low2), min(high1, high2)

    left, right = between(first[0], first[2], second[0], second[2])
    bottom, top = between(first[1], first[3], second[1], second[3])
    return (left, bottom, right, top)


def covered(box, boxes):
    """True where the union of `boxes` covers `box`."""
    left, bottom, right, top = box
    if left >= right or bottom >= top:
        return any(b[0] <= left and right <= b[2] and b[1] <= bottom and top <= b[3] for b in boxes)
    cuts = sorted({left, right} | {x for b in boxes for x in (b[0], b[2]) if left < x < right})
    for x0, x1 in zip(cuts, cuts[1:]):
        spans = sorted((b[1], b[3]) for b in boxes if b[0] <= x0 and x1 <= b[2] and b[3] > bottom and b[1] < top)
        reach = bottom
        for low, high in spans:
            if low > reach:
                return False
            reach = max(reach, high)
        if reach < top:
            return False
    return True


def union_area(boxes):
    xs = sorted({x for b in boxes for x in (b[0], b[2])})
    area = 0
    for x0, x1 in zip(xs, xs[1:]):
        spans = sorted((b[1], b[3]) for b in boxes if b[0] <= x0 and x1 <= b[2])
        length, low, high = 0, None, None
        for bottom, top in spans:
            if high is None or bottom > high:
                if high is not None:
                    length += high - low
                low, high = bottom, top
            else:
                high = max(high, top)
        if high is not None:
            length += high - low
        area += (x1 - x0) * length
    return area


def pieces(boxes):
    """Boxes grouped into connected pieces."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(boxes)):
        for second in range(first + 1, len(boxes)):
            if joined(boxes[first], boxes[second]):
                parent[root(first)] = root(second)
    groups = {}
    for index, box in enumerate(boxes):
        groups.setdefault(root(index), []).append(box)
    return [groups[key] for key in sorted(groups)]


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------


class Shape:
    __slots__ = ("net", "layer", "box", "space")

    def __init__(self, net, layer, box, space):
        self.net = net
        self.layer = layer
        self.box = box
        self.space = space


class Router:
    """Lee-style router over the track grid, one net at a time.

    Nets are joined in the order they are given, each pad to the growing
    tree by a least-cost search. Ties fall to the lower row, then the left
    column, then Metal1, so two runs give the same wiring.
    """

    STEP_COST = {METAL1: 10, METAL2: 40}
    VIA_COST  = 240
    TURN_COST = 1

    def __init__(self, grid, rules, metal2=False):
        self.grid = grid
        self.rules = rules
        self.layers = LAYERS if metal2 else (METAL1,)
        self.shapes = {METAL1: [], METAL2: [], VIA1: []}
        self.nodes = {}
        self.penalty = {}

    # shapes

    def add(self, net, layer, box, space=None):
        if space is None:
            space = self.rules.space[layer]
        self.shapes[layer].append(Shape(net, layer, box, space))

    def boxes(self, net, layer=METAL1):
        return [shape.box for shape in self.shapes[layer] if shape.net == net]

    def clear(self, net, layer, box, companions=()):
        """True where a wire of `net` on `box` keeps every spacing on `layer`."""
        margin = self.rules.margin.get(layer, 0)
        if box[0] < margin or box[2] > self.grid.width - margin:
            return False
        own = None
        for shape in self.shapes[layer]:
            need = max(shape.space, self.rules.space[layer])
            if shape.net != net:
                if distance(box, shape.box) < need:
                    return False
                continue
            if joined(box, shape.box) or distance(box, shape.box) >= need:
                continue
            # A near miss within one net is a notch unless metal fills it.
            if own is None:
                own = self.boxes(net, layer) + list(companions) + [box]
            if not covered(gap(box, shape.box), own):
                return False
        return True

    # node geometry

    def point(self, node):
        return self.grid.x(node[1]), self.grid.y(node[2])

    def segment(self, first, second):
        (x0, y0), (x1, y1) = self.point(first), self.point(second)
        if y0 == y1:
            end, half = self.rules.end, self.rules.half_width
            return (min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
        half = self.rules.half_width
        return (x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    def landing(self, node):
        x, y = self.point(node)
        end, half = self.rules.end, self.rules.half_width
        return (x - end, y - half, x + end, y + half)

    def via(self, node):
        x, y = self.point(node)
        half = self.rules.via_half
        return (x - half, y - half, x + half, y + half)

    # search

    def neighbours(self, node):
        layer, column, row = node
        for step_column, step_row in ((-1, 0), (1, 0), (0, -1), (0, 1)):
            next_column, next_row = column + step_column, row + step_row
            if 0 <= next_column < self.grid.columns and next_row in self.grid.rows:
                yield (layer, next_column, next_row), self.STEP_COST[layer]
        for other in self.layers:
            if other != layer:
                yield (other, column, row), self.VIA_COST

    def allowed(self, net, node, following, parent):
        companions = []
        if parent is not None and parent[0] == node[0]:
            companions.append(self.segment(parent, node))
        if following[0] == node[0]:
            return self.clear(net, node[0], self.segment(node, following), companions)
        site = (METAL1, node[1], node[2])
        return (self.clear(net, VIA1, self.via(site))
                and self.clear(net, METAL1, self.landing(site), companions if node[0] == METAL1 else ())
                and self.clear(net, METAL2, self.landing(site), companions if node[0] == METAL2 else ()))

    def search(self, net, tree, targets):
        """Least-cost path from any tree node to any target node, or None.

        A state is a node and the heading it was entered with, so that a
        turn can cost a little and the straighter of two equal paths wins.
        """
        order = {METAL1: 0, METAL2: 1}
        headings = {None: 0, "x": 1, "y": 2, "z": 3}

        def key(state):
            node, heading = state
            return (node[2], node[1], order[node[0]], headings[heading])

        best = {}
        parent = {}
        heap = []
        for node in sorted(tree, key=lambda node: key((node, None))):
            if node[0] in self.layers:
                state = (node, None)
                best[state] = 0
                parent[state] = None
                heapq.heappush(heap, (0, key(state), state))
        done = set()
        while heap:
            cost, _, state = heapq.heappop(heap)
            if state in done:
                continue
            done.add(state)
            node, heading = state
            if node in targets:
                path = [node]
                while parent[state] is not None:
                    state = parent[state]
                    path.append(state[0])
                return path[::-1]
            previous = parent[state][0] if parent[state] is not None else None
            for following, step in self.neighbours(node):
                if following[0] != node[0]:
                    turn = "z"
                else:
                    turn = "x" if following[2] == node[2] else "y"
                next_state = (following, turn)
                if next_state in done:
                    continue
                total = cost + step + self.penalty.get(following, 0)
                if heading is not None and turn != heading:
                    total += self.TURN_COST
                if total >= best.get(next_state, math.inf):
                    continue
                if not self.allowed(net, node, following, previous):
                    continue
                best[next_state] = total
                parent[next_state] = state
                heapq.heappush(heap, (total, key(next_state), next_state))
        return None

    def commit(self, net, path):
        """Shapes of a path: straight runs per layer and a via at every layer change."""
        stretches = [[path[0]]]
        for node in path[1:]:
            if node[0] == stretches[-1][-1][0]:
                stretches[-1].append(node)
                continue
            site = (METAL1, node[1], node[2])
            self.add(net, VIA1, self.via(site))
            self.add(net, METAL1, self.landing(site))
            self.add(net, METAL2, self.landing(site))
            stretches.append([node])

        for stretch in stretches:
            start = 0
            for index in range(1, len(stretch)):
                last = index + 1 == len(stretch)
                if last or not self.collinear(stretch[start], stretch[index], stretch[index + 1]):
                    self.add(net, stretch[0][0], self.segment(stretch[start], stretch[index]))
                    start = index

        known = self.nodes.setdefault(net, [])
        known.extend(node for node in path if node not in known)

    @staticmethod
    def collinear(first, middle, last):
        return first[1] == middle[1] == last[1] or first[2] == middle[2] == last[2]

    # nets

    def route(self, net, pads):
        """Join every pad of `net` (Metal1 boxes, in a fixed order)."""
        groups = []
        for box in pads:
            nodes = self.grid.nodes_in(box)
            if not nodes:
                raise RouteError(net, f"pad {box} covers no track node")
            groups.append(nodes)
        tree = list(groups[0])
        self.nodes.setdefault(net, [])
        for node in tree:
            if node not in self.nodes[net]:
                self.nodes[net].append(node)
        waiting = [group for group in groups[1:] if not set(group) & set(tree)]
        while waiting:
            targets = {node for group in waiting for node in group}
            path = self.search(net, set(self.nodes[net]), targets)
            if path is None:
                x, y = self.point(waiting[0][0])
                layers = " and ".join(self.layers)
                raise RouteError(net, f"no path on {layers} to its pad at x = {x / 1000:.3f}, y = {y / 1000:.3f} um")
            self.commit(net, path)
            for group in waiting:
                if set(group) & set(path):
                    for node in group:
                        if node not in self.nodes[net]:
                            self.nodes[net].append(node)
            waiting = [group for group in waiting if not set(group) & set(self.nodes[net])]

    def landings(self, net):
        """Grid nodes where the net's Metal1 holds a Via1 with its enclosures."""
        boxes = self.boxes(net)
        end, half = self.rules.end, self.rules.half_width
        found = []
        for row in self.grid.rows:
            for column in range(self.grid.columns):
                x, y = self.grid.x(column), self.grid.y(row)
                across = (x - end, y - half, x + end, y + half)
                along = (x - half, y - end, x + half, y + end)
                if covered(across, boxes) or covered(along, boxes):
                    found.append((column, row))
        return found

    def stubs(self, net):
        """Horizontal one-track extensions of the net's Metal1, in a fixed order."""
        for node in list(self.nodes.get(net, [])):
            if node[0] != METAL1:
                continue
            for step in (-1, 1):
                column = node[1] + step
                if 0 <= column < self.grid.columns:
                    following = (METAL1, column, node[2])
                    box = self.segment(node, following)
                    if self.clear(net, METAL1, box):
                        yield following, box

    def extend_pin(self, net, need=2):
        """Grow a pin by horizontal stubs until it holds `need` Via1 landings."""
        count = len(self.landings(net))
        while count < need:
            for following, box in self.stubs(net):
                self.add(net, METAL1, box)
                grown = len(self.landings(net))
                if grown > count:
                    self.nodes[net].append(following)
                    count = grown
                    break
                self.shapes[METAL1].pop()
            else:
                raise RouteError(net, f"pin holds {count} Via1 landings and no stub adds one, {need} are needed")

    def fill_area(self, net):
        """Grow every Metal1 piece of the net below the minimum area by stubs."""
        least = self.rules.area
        for _ in range(self.grid.columns * len(self.grid.rows)):
            small = [piece for piece in pieces(self.boxes(net)) if union_area(piece) < least]
            if not small:
                return
            piece = small[0]
            for following, box in self.stubs(net):
                if any(joined(box, part) for part in piece):
                    self.add(net, METAL1, box)
                    self.nodes[net].append(following)
                    break
            else:
                area = union_area(piece) / 1e6
                raise RouteError(net, f"a Metal1 piece of {area:.3f} um2 cannot grow to the minimum area")
        raise RouteError(net, "Metal1 pieces kept below the minimum area")


# ----------------------------------------------------------------------------
# Cell wiring
# ----------------------------------------------------------------------------


class Wiring:
    """A routed cell: the router's shapes and the chosen poly contact sites."""

    def __init__(self, router, sites, label):
        self.router = router
        self.sites = sites
        self.label = label

    def boxes(self, net, layer=METAL1):
        return self.router.boxes(net, layer)

    def nets(self, layer=METAL1):
        found = []
        for shape in self.router.shapes[layer]:
            if shape.net not in found:
                found.append(shape.net)
        return found


SITE_PENALTY = 60
PLACEMENTS   = 81


def poly_pad(x, y, contact, endcap):
    half = contact // 2 + endcap
    return (x - half, y - half, x + half, y + half)


def place_gate(router, net, pads, groups, pins, pad_size):
    """Route a gate net, trying its poly contact sites in order; returns the sites used."""
    contact, endcap = pad_size
    choices = [[]]
    for group in groups:
        choices = [chosen + [site] for chosen in choices for site in group]
        if len(choices) > PLACEMENTS:
            choices = choices[:PLACEMENTS]
    last = None
    for chosen in choices:
        boxes = [poly_pad(x, y, contact, endcap) for x, y in chosen]
        if not all(router.clear(net, METAL1, box) for box in boxes):
            continue
        saved = {layer: list(shapes) for layer, shapes in router.shapes.items()}
        nodes = {key: list(value) for key, value in router.nodes.items()}
        try:
            for box in boxes:
                router.add(net, METAL1, box)
            router.route(net, boxes + pads)
            if net in pins:
                router.extend_pin(net)
            router.fill_area(net)
            return chosen
        except RouteError as error:
            last = error
            router.shapes, router.nodes = saved, nodes
    if last is None:
        raise RouteError(net, "every poly contact site is blocked")
    raise RouteError(net, f"no poly contact sites can be joined ({last})")


def wire_cell(grid, rules, fixed, pads, gates, pins, pad_size):
    """Route a cell, Metal1 first and Metal2 only where Metal1 fails.

    Each try routes the diffusion nets first and the gate nets after them.
    The diffusion nets are tried in plan order and then reversed, on Metal1
    alone and then with Metal2.
    """
    diffusion = [net for net in pads if net not in gates]
    orders = [("diffusion nets in plan order", diffusion), ("diffusion nets reversed", diffusion[::-1])]
    failures = []
    for metal2 in (False, True):
        for name, order in orders:
            label = f"{'Metal1 and Metal2' if metal2 else 'Metal1'}, {name}"
            router = Router(grid, rules, metal2)
            for net, layer, box, space in fixed:
                router.add(net, layer, box, space)
            for groups in gates.values():
                for group in groups:
                    for x, y in group:
                        column = (x - template.TRACK_X_OFFSET) // template.TRACK_X
                        row = (y - template.TRACK_Y_OFFSET) // template.TRACK_Y
                        router.penalty[(METAL1, column, row)] = SITE_PENALTY
            sites = {}
            try:
                for net in order:
                    router.route(net, pads[net])
                    if net in pins:
                        router.extend_pin(net)
                    router.fill_area(net)
                router.penalty = {}
                for net, groups in gates.items():
                    sites[net] = place_gate(router, net, pads.get(net, []), groups, pins, pad_size)
            except RouteError as error:
                failures.append((label, error))
                continue
            return Wiring(router, sites, label)
    text = "; ".join(f"{label}: {error}" for label, error in failures)
    raise RouteError(failures[-1][1].net, f"cannot be routed ({text})")
