# ----------------------------------------------------------------------------
# route.py
# In-cell grid router on Metal1 and Metal2
# ----------------------------------------------------------------------------
#
# Standard library only. Boxes are (left, bottom, right, top) tuples in nm,
# nodes are (layer, column, row) on the cell's track grid.

import heapq
import math

from irstack.layout import stack, template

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
        first = max(0, -((template.TRACK_X_OFFSET - left) // template.TRACK_X))
        last = min(self.columns - 1, (right - template.TRACK_X_OFFSET) // template.TRACK_X)
        return [(layer, column, row) for row in self.rows if bottom <= self.y(row) <= top
                for column in range(first, last + 1)]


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
    boxes = [b for b in boxes if b[0] <= right and left <= b[2] and b[1] <= top and bottom <= b[3]]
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
    __slots__ = ("net", "layer", "box", "space", "fixed")

    def __init__(self, net, layer, box, space, fixed=False):
        self.net = net
        self.layer = layer
        self.box = box
        self.space = space
        self.fixed = fixed


class Router:
    """Lee-style router over the track grid, one net at a time.

    Nets are joined in the order they are given, each pad to the growing
    tree by a least-cost search. Ties fall to the lower row, then the left
    column, then Metal1, so two runs give the same wiring.

    In a negotiation (`soft`), the routed shapes of other nets do not block
    a wire but cost it `present` for each net it comes too near, and every
    node costs its `history` on top.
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
        self.soft = False
        self.present = 0
        self.history = {}
        self.index = None
        self.segments = {}

    # shapes

    def add(self, net, layer, box, space=None, fixed=False):
        if space is None:
            space = self.rules.space[layer]
        shape = Shape(net, layer, box, space, fixed)
        self.shapes[layer].append(shape)
        if self.index is not None:
            self.insert(shape)

    def boxes(self, net, layer=METAL1):
        return [shape.box for shape in self.shapes[layer] if shape.net == net]

    def pop(self, layer):
        """Take back the last shape added on `layer`."""
        shape = self.shapes[layer].pop()
        if self.index is not None:
            for filed in self.index[layer].values():
                if filed and filed[-1] is shape:
                    filed.pop()

    def snapshot(self):
        shapes = {layer: list(found) for layer, found in self.shapes.items()}
        return shapes, {key: list(value) for key, value in self.nodes.items()}

    def restore(self, saved):
        shapes, nodes = saved
        self.shapes = {layer: list(found) for layer, found in shapes.items()}
        self.nodes = {key: list(value) for key, value in nodes.items()}
        self.index = None

    def rip_up(self):
        """Remove every routed shape, keeping the fixed ones."""
        self.shapes = {layer: [shape for shape in shapes if shape.fixed] for layer, shapes in self.shapes.items()}
        self.nodes = {}
        self.index = None

    # Shapes are filed by columns of one track pitch, each shape under every
    # column that it reaches with the widest spacing around it.

    def buckets(self, box, reach=0):
        return (box[0] - reach) // template.TRACK_X, (box[2] + reach) // template.TRACK_X

    def insert(self, shape):
        reach = max(shape.space, *self.rules.space.values(), *self.rules.wide_space.values())
        first, last = self.buckets(shape.box, reach)
        filed = self.index[shape.layer]
        for bucket in range(first, last + 1):
            filed.setdefault(bucket, []).append(shape)

    def near(self, layer, box):
        """Shapes on `layer` that may come within spacing of `box`."""
        if self.index is None:
            self.index = {name: {} for name in self.shapes}
            for shapes in self.shapes.values():
                for shape in shapes:
                    self.insert(shape)
        first, last = self.buckets(box)
        filed = self.index[layer]
        if first == last:
            return filed.get(first, ())
        # A shape filed under several columns comes more than once.
        found = []
        for bucket in range(first, last + 1):
            found.extend(filed.get(bucket, ()))
        return found

    def crowding(self, net, layer, box):
        """Other nets whose routed shapes come within spacing of `box`."""
        least = self.rules.space[layer]
        nets = set()
        for shape in self.near(layer, box):
            if shape.fixed or shape.net == net or shape.net in nets:
                continue
            need = shape.space if shape.space > least else least
            if distance(box, shape.box) < need:
                nets.add(shape.net)
        return len(nets)

    def clear(self, net, layer, box, companions=()):
        """True where a wire of `net` on `box` keeps every spacing on `layer`."""
        margin = self.rules.margin.get(layer, 0)
        if box[0] < margin or box[2] > self.grid.width - margin:
            return False
        left, bottom, right, top = box
        least = self.rules.space[layer]
        own = None
        for shape in self.near(layer, box):
            need = shape.space if shape.space > least else least
            other = shape.box
            if (other[0] - right >= need or left - other[2] >= need
                    or other[1] - top >= need or bottom - other[3] >= need):
                continue
            if shape.net != net:
                if self.soft and not shape.fixed:
                    continue
                if distance(box, other) < need:
                    return False
                continue
            if joined(box, other) or distance(box, other) >= need:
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
        found = self.segments.get((first, second))
        if found is None:
            found = self.segments[(first, second)] = self.draw_segment(first, second)
        return found

    def draw_segment(self, first, second):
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

    def step_shapes(self, node, following):
        """(layer, box) of every shape that a step from `node` to `following` draws."""
        if following[0] == node[0]:
            return [(node[0], self.segment(node, following))]
        site = (METAL1, node[1], node[2])
        return [(VIA1, self.via(site)), (METAL1, self.landing(site)), (METAL2, self.landing(site))]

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

    def toll(self, net, node, following):
        """Negotiation cost of a step: its node's history and the nets it crowds."""
        crowded = sum(self.crowding(net, layer, box) for layer, box in self.step_shapes(node, following))
        return self.history.get(following, 0) + self.present * crowded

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
                if self.soft:
                    total += self.toll(net, node, following)
                    if total >= best.get(next_state, math.inf):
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
        inside = {node[1:] for box in boxes for node in self.grid.nodes_in(box)}
        found = []
        for row in self.grid.rows:
            for column in range(self.grid.columns):
                if (column, row) not in inside:
                    continue
                x, y = self.grid.x(column), self.grid.y(row)
                across = (x - end, y - half, x + end, y + half)
                along = (x - half, y - end, x + half, y + end)
                if covered(across, boxes) or covered(along, boxes):
                    found.append((column, row))
        return found

    def usable(self, node):
        """True where a Via1 on `node` with a Metal2 patch either way keeps clear of the cell's Via1 and Metal2.

        Every Via1 and Metal2 shape of the cell counts, whatever its net,
        because the LEF states them as obstructions.
        """
        site = (METAL1, node[0], node[1])
        via = self.via(site)
        if any(distance(via, shape.box) < self.rules.space[VIA1] for shape in self.shapes[VIA1]):
            return False
        x, y = self.point(site)
        end, half = self.rules.end, self.rules.half_width
        for patch in ((x - end, y - half, x + end, y + half), (x - half, y - end, x + half, y + end)):
            if all(distance(patch, shape.box) >= self.rules.space[METAL2] for shape in self.shapes[METAL2]):
                return True
        return False

    def clashes(self):
        """(net, node) under every routed shape that comes within spacing of another net's, in a fixed order."""
        found = []
        for layer in (METAL1, METAL2, VIA1):
            least = self.rules.space[layer]
            for shape in self.shapes[layer]:
                if shape.fixed:
                    continue
                for other in self.near(layer, shape.box):
                    if other.fixed or other.net == shape.net:
                        continue
                    if distance(shape.box, other.box) < max(shape.space, other.space, least):
                        metals = (METAL1, METAL2) if layer == VIA1 else (layer,)
                        for metal in metals:
                            found.extend((shape.net, node) for node in self.grid.nodes_in(shape.box, metal))
                        break
        return list(dict.fromkeys(found))

    def free_landings(self, net):
        """Landings of the net that the cell's own Via1 and Metal2 leave free for a router above."""
        return [node for node in self.landings(net) if self.usable(node)]

    def stubs(self, net):
        """One-track extensions of the net's Metal1 as (node, boxes), horizontal ones first, in a fixed order.

        A vertical stub ends in a landing, because a vertical wire runs on
        past its end node by less than a Via1 needs. In a negotiation the
        cheapest stubs come first, and the fixed order breaks ties.
        """
        nodes = [node for node in self.nodes.get(net, []) if node[0] == METAL1]
        found = []
        for vertical in (False, True):
            for node in nodes:
                for step in (-1, 1):
                    column, row = (node[1], node[2] + step) if vertical else (node[1] + step, node[2])
                    if not (0 <= column < self.grid.columns and row in self.grid.rows):
                        continue
                    following = (METAL1, column, row)
                    boxes = [self.segment(node, following)]
                    if vertical:
                        boxes.append(self.landing(following))
                    if all(self.clear(net, METAL1, box, boxes) for box in boxes):
                        found.append((self.toll(net, node, following) if self.soft else 0, following, boxes))
        found.sort(key=lambda stub: stub[0])
        return [(following, boxes) for _, following, boxes in found]

    def extend_pin(self, net, need=2):
        """Grow a pin by stubs until it holds `need` Via1 landings free of the cell's Metal2."""
        count = len(self.free_landings(net))
        while count < need:
            for following, boxes in self.stubs(net):
                for box in boxes:
                    self.add(net, METAL1, box)
                grown = len(self.free_landings(net))
                if grown > count:
                    self.nodes[net].append(following)
                    count = grown
                    break
                for _ in boxes:
                    self.pop(METAL1)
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
            for following, boxes in self.stubs(net):
                if any(joined(boxes[0], part) for part in piece):
                    for box in boxes:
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
        self.held = False

    def boxes(self, net, layer=METAL1):
        return self.router.boxes(net, layer)

    def nets(self, layer=METAL1):
        found = []
        for shape in self.router.shapes[layer]:
            if shape.net not in found:
                found.append(shape.net)
        return found

    def jumpers(self):
        """Metal2 pieces, each a jumper with a Via1 down to Metal1 at its ends."""
        return sum(len(pieces(self.boxes(net, METAL2))) for net in self.nets(METAL2))

    def layers(self):
        return [layer for layer in LAYERS if self.nets(layer)]

    def summary(self):
        count = self.jumpers()
        text = f"wired on {' and '.join(self.layers())}, {count} Metal2 jumper{'' if count == 1 else 's'}"
        return text + (", PMOS contact columns held to part of the band" if self.held else "")


SITE_PENALTY = 60
PLACEMENTS   = 81


def poly_pad(x, y, contact, endcap):
    half = contact // 2 + endcap
    return (x - half, y - half, x + half, y + half)


def site_node(x, y):
    """The grid node under a poly contact, which may sit a little off its row."""
    column = round((x - template.TRACK_X_OFFSET) / template.TRACK_X)
    return (METAL1, column, round((y - template.TRACK_Y_OFFSET) / template.TRACK_Y))


def place_gate(router, net, pads, groups, pins, pad_size):
    """Route a gate net, trying its poly contact sites in order; returns the sites used.

    In a negotiation the sites that crowd the fewest nets come first.
    """
    contact, endcap = pad_size
    choices = [[]]
    for group in groups:
        choices = [chosen + [site] for chosen in choices for site in group]
        if len(choices) > PLACEMENTS:
            choices = choices[:PLACEMENTS]
    if router.soft:
        def toll(chosen):
            return sum(router.history.get(site_node(x, y), 0)
                       + router.present * router.crowding(net, METAL1, poly_pad(x, y, contact, endcap))
                       for x, y in chosen)
        choices.sort(key=toll)
    last = None
    for chosen in choices:
        boxes = [poly_pad(x, y, contact, endcap) for x, y in chosen]
        if not all(router.clear(net, METAL1, box) for box in boxes):
            continue
        saved = router.snapshot()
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
            router.restore(saved)
    if last is None:
        raise RouteError(net, "every poly contact site is blocked")
    raise RouteError(net, f"no poly contact sites can be joined ({last})")


# ----------------------------------------------------------------------------
# Tries
# ----------------------------------------------------------------------------
#
# A try routes the diffusion nets first, in a given order, and the gate nets
# after them. The plain tries route each net once around the nets before
# it. A negotiation routes every net again in each round, where a node costs
# more the longer two nets crowd it, until no two nets crowd each other.

NEGOTIATIONS = 12
STALLED      = 3
PRESENT_COST = 40
HISTORY_COST = 30


def prepared(grid, rules, fixed, gates, metal2):
    router = Router(grid, rules, metal2)
    for net, layer, box, space in fixed:
        router.add(net, layer, box, space, fixed=True)
    penalty = {}
    for groups in gates.values():
        for group in groups:
            for x, y in group:
                penalty[site_node(x, y)] = SITE_PENALTY
    return router, penalty


def route_nets(router, penalty, order, pads, gates, pins, pad_size):
    router.penalty = dict(penalty)
    for net in order:
        router.route(net, pads[net])
        if net in pins:
            router.extend_pin(net)
        router.fill_area(net)
    router.penalty = {}
    sites = {}
    for net, groups in gates.items():
        sites[net] = place_gate(router, net, pads.get(net, []), groups, pins, pad_size)

    # A later net's Metal2 can cover an earlier pin's landings.
    for net in pins:
        router.extend_pin(net)
    return sites


def negotiate(router, penalty, order, pads, gates, pins, pad_size):
    router.soft = True
    least = None
    stalled = 0
    for round_number in range(1, NEGOTIATIONS + 1):
        router.present = PRESENT_COST * round_number
        router.rip_up()
        sites = route_nets(router, penalty, order, pads, gates, pins, pad_size)
        crowded = router.clashes()
        if not crowded:
            router.soft = False
            return sites
        for net, node in crowded:
            router.history[node] = router.history.get(node, 0) + HISTORY_COST

        # A negotiation that gains nothing for a few rounds is given up.
        if least is None or len(crowded) < least:
            least, stalled = len(crowded), 0
        else:
            stalled += 1
            if stalled == STALLED:
                break
    nets = sorted({net for net, _ in crowded})
    raise RouteError(nets[0], f"still crowds net {', '.join(nets[1:]) or nets[0]} after {round_number} rounds")


def wire_cell(grid, rules, fixed, pads, gates, pins, pad_size, stages=(False, True)):
    """Route a cell, Metal1 first and Metal2 only where Metal1 fails.

    Each stage (`stages`: False for Metal1 alone, True with Metal2) takes
    the plain tries with the diffusion nets in plan order and reversed, and
    then a negotiation. On Metal1 alone the first try that routes is kept.
    With Metal2 every try is made and the one with the fewest jumpers is
    kept, the earlier on a tie.
    """
    diffusion = [net for net in pads if net not in gates]
    tries = [("diffusion nets in plan order", diffusion, False),
             ("diffusion nets reversed", diffusion[::-1], False),
             ("negotiated", diffusion, True)]
    failures = []
    for metal2 in stages:
        found = []
        for name, order, negotiated in tries:
            label = f"{'Metal1 and Metal2' if metal2 else 'Metal1'}, {name}"
            router, penalty = prepared(grid, rules, fixed, gates, metal2)
            try:
                if negotiated:
                    sites = negotiate(router, penalty, order, pads, gates, pins, pad_size)
                else:
                    sites = route_nets(router, penalty, order, pads, gates, pins, pad_size)
            except RouteError as error:
                failures.append((label, error))
                continue
            wiring = Wiring(router, sites, label)
            if not metal2:
                return wiring
            found.append((wiring.jumpers(), len(found), wiring))
        if found:
            return min(found, key=lambda entry: entry[:2])[2]
    text = "; ".join(f"{label}: {error}" for label, error in failures)
    raise RouteError(failures[-1][1].net, f"cannot be routed ({text})")


def alternation(sequence):
    """The first two nets that alternate in a circular sequence (a b a b), or None."""
    total = {}
    for net in sequence:
        total[net] = total.get(net, 0) + 1
    seen = {}
    opened = []
    for net in sequence:
        seen[net] = seen.get(net, 0) + 1
        if net in opened:
            while opened[-1] != net:
                top = opened.pop()
                if seen[top] < total[top]:
                    return net, top
        else:
            opened.append(net)
        if seen[net] == total[net]:
            opened.pop()
    return None


def forced_crossing(grid, rules, pads):
    """Two diffusion nets that Metal1 alone cannot wire without a crossing, or None.

    A pad with no free track between it and an edge of the wiring space
    (the rails and the cell's sides) lies on that edge. Walking round the
    edge, two nets whose pads alternate there must cross, because every
    wire runs inside it.
    """
    width, height = grid.width, template.HEIGHT
    half = rules.half_width
    space = rules.space[METAL1]
    ys = [grid.y(row) for row in grid.rows]
    xs = [grid.x(column) for column in range(grid.columns)]
    rail_bottom = height - template.RAIL_W // 2 - rules.wide_space[METAL1]
    rail_top = template.RAIL_W // 2 + rules.wide_space[METAL1]
    margin = rules.margin[METAL1]

    edge = []
    for net, boxes in pads.items():
        if net in ("VDD", "VSS"):
            continue
        for left, bottom, right, top in boxes:
            x, y = (left + right) // 2, (bottom + top) // 2
            if not any(rail_top <= row - half and row + half + space <= bottom for row in ys):
                edge.append((x, net))
            elif not any(row - half - space >= top and row + half <= rail_bottom for row in ys):
                edge.append((2 * width + height - x, net))
            elif not any(column - half - space >= right and column + half <= width - margin for column in xs):
                edge.append((width + y, net))
            elif not any(column + half + space <= left and column - half >= margin for column in xs):
                edge.append((2 * width + 2 * height - y, net))
    return alternation([net for _, net in sorted(edge)])


def wire_geometry(geometry, plan, rules, stages=(False, True)):
    """Route the nets of a logic cell's geometry over its track grid; returns the wiring, rails and pins."""
    wiring_rules = Rules(rules)
    width = geometry.width
    half = template.RAIL_W // 2
    rails = {"VSS": (0, -half, width, half), "VDD": (0, template.HEIGHT - half, width, template.HEIGHT + half)}

    fixed = [(net, METAL1, box, wiring_rules.wide_space[METAL1]) for net, box in rails.items()]
    for net, box in geometry.straps:
        fixed.append((net, METAL1, box, None))
    pads = {}
    for pad in geometry.pads:
        fixed.append((pad["net"], METAL1, pad["box"], None))
        pads.setdefault(pad["net"], []).append(pad["box"])

    # The poly contact of a split column has one site, so its pad is laid
    # down first and wired as a pad, before other nets can cover the site.
    gates = {}
    cut_sites = []
    for group in geometry.groups:
        if "side" in group:
            (x, y), = group["sites"]
            box = poly_pad(x, y, geometry.rules.cont, geometry.rules.metal1_endcap)
            fixed.append((group["net"], METAL1, box, None))
            pads.setdefault(group["net"], []).append(box)
            cut_sites.append((group["net"], (x, y)))
            continue
        gates.setdefault(group["net"], []).append(group["sites"])

    pins = list(plan.get("inputs", [])) + list(plan.get("outputs", []))
    for pin in pins:
        if pin not in pads and pin not in gates:
            raise stack.PlanError(f"{geometry.name}: pin {pin} is on no device")

    grid = Grid(width)
    if False in stages:
        crossing = forced_crossing(grid, wiring_rules, pads)
        if crossing:
            failure = RouteError(crossing[0], f"alternates with net {crossing[1]} along the edge of the wiring space, "
                                              "so Metal1 alone cannot wire them")
            stages = tuple(metal2 for metal2 in stages if metal2)
            if not stages:
                raise failure
    wiring = wire_cell(grid, wiring_rules, fixed, pads, gates, pins,
                       (geometry.rules.cont, geometry.rules.metal1_endcap), stages)
    for net, site in cut_sites:
        wiring.sites.setdefault(net, []).append(site)
    return wiring, rails, pins


def wire_plan(plan, rules, stages=(False, True)):
    """Geometry and wiring of a logic cell's plan, on Metal1 alone where it can be done.

    The PMOS contact columns are first drawn whole and then held to part
    of their Activ (stack.held_reach). Where neither wires on Metal1 alone,
    the one with the fewer Metal2 jumpers is taken, whole columns on a tie.
    `stages` is as for wire_cell. Returns the geometry, wiring, rails and
    pins.
    """
    device_rules = stack.Rules(rules)
    geometries = [stack.Geometry(plan, device_rules)]
    held = stack.Geometry(plan, device_rules, held=True)
    if held.contacts != geometries[0].contacts:
        geometries.append(held)

    failures = []
    found = []
    for metal2 in stages:
        for geometry in geometries:
            try:
                wiring, rails, pins = wire_geometry(geometry, plan, rules, (metal2,))
            except RouteError as error:
                failures.append(error)
                continue
            wiring.held = geometry.held
            if not wiring.jumpers():
                return geometry, wiring, rails, pins
            found.append((wiring.jumpers(), len(found), (geometry, wiring, rails, pins)))
    if found:
        return min(found, key=lambda entry: entry[:2])[2]
    text = "; ".join(str(error) for error in failures)
    raise RouteError(failures[-1].net, text)
