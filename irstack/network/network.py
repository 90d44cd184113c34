# ----------------------------------------------------------------------------
# network.py
# NMOS and PMOS graphs, sizing and folding
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from itertools import count, product

import networkx as nx

from irstack.layout import template
from irstack.network import tree
from irstack.recipe.recipes import Pass, Tie

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
RAILS = {"n": "VSS", "p": "VDD"}
GRID = 10


@dataclass
class Device:
    name: str
    row: str
    gate: str
    drain: str
    source: str
    fingers: int
    finger_w: int

    @property
    def w(self):
        return self.fingers * self.finger_w


@dataclass
class Network:
    cell: str
    inputs: list
    outputs: list
    stages: list
    devices: list
    nmos: nx.MultiGraph
    pmos: nx.MultiGraph
    flop: dict = None

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, "VDD", "VSS"]

    def graph(self, row):
        return self.nmos if row == "n" else self.pmos

    @property
    def dual(self):
        """True for one logic stage, whose PMOS graph is the dual of its NMOS graph gate for gate."""
        return len(self.stages) == 1 and getattr(self.stages[0], "pullup", None) == "dual"


# ----------------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------------


def least_width(params=None):
    """The kit's least HV finger width in nm, the greater of the two devices' least widths."""
    params = template.load_pcell_params() if params is None else params
    return max(template.least_width(device, params) for device in ("nmosHV", "pmosHV"))


def band_widths():
    return {"n": template.N_BAND[1] - template.N_BAND[0], "p": template.P_BAND[1] - template.P_BAND[0]}


# ----------------------------------------------------------------------------
# Sizing and folding
# ----------------------------------------------------------------------------


def sized(chain, unit, band, drive):
    """Sized width (nm) of a device in a series chain: widened by the chain up to its band, times the drive."""
    return min(chain * unit, band) * drive


def fold(widths, bands, least):
    """Finger count and finger widths (nm) for the sized NMOS and PMOS widths of one input.

    Both rows take the greater count, so that the gate columns of the two graphs
    pair up. Fingers are rounded down to the grid, so no device is drawn wider
    than its sized width.
    """
    fingers = max(math.ceil(widths[row] / bands[row]) for row in widths)
    finger_w = {}
    for row, width in widths.items():
        finger_w[row] = width // fingers // GRID * GRID
        if finger_w[row] < least:
            raise ValueError(f"a {row} finger of {finger_w[row]} nm is below the least width {least} nm")
    return fingers, finger_w


def written_trees(recipe):
    """Pull-down and pull-up trees of each logic stage as written, leaves numbered across the stages."""
    found = []
    first = 0
    for stage in recipe.stages:
        if isinstance(stage, (Pass, Tie)):
            first += 1
            continue
        written = tree.from_expression(stage.pulldown, first)
        found.append({"n": written, "p": written if stage.pullup == "mirror" else tree.dual(written)})
        first += len(tree.leaves(written))
    return found


def arrangement_count(recipe):
    """Series orders of the whole cell that the ordering rule allows."""
    return math.prod(tree.arrangement_count(trees[row], recipe.arrival)
                     for trees in written_trees(recipe) for row in trees)


def arrangements(recipe):
    """Series orders of the whole cell, one tree a row for each logic stage, the rule's stable order first."""
    choices = [tree.arrangements(trees[row], recipe.arrival) for trees in written_trees(recipe) for row in ("n", "p")]
    return [[{"n": chosen[index], "p": chosen[index + 1]} for index in range(0, len(chosen), 2)]
            for chosen in product(*choices)]


def build(recipe, units, least=None, bands=None, arrangement=None):
    """The network of a recipe: every stage's devices in one NMOS and one PMOS graph.

    arrangement gives the series order of each logic stage, one entry of
    arrangements(recipe); without it the rule's stable order is taken.
    """
    least = least_width() if least is None else least
    bands = band_widths() if bands is None else bands
    unit = {"n": int(round(units["wn"] * 1000)), "p": int(round(units["wp"] * 1000))}
    if arrangement is None:
        arrangement = [{row: tree.ordered(trees[row], recipe.arrival) for row in trees} for trees in written_trees(recipe)]
    shapes = iter(arrangement)

    # Devices are numbered across the stages and series nets across each
    # row, so that a single-stage cell keeps the names of its netlist.
    devices = []
    graphs = {"n": nx.MultiGraph(), "p": nx.MultiGraph()}
    counters = {"n": count(1), "p": count(1)}
    first = 0
    for stage in recipe.stages:
        if isinstance(stage, Pass):
            _pass_gate(graphs, stage, first, fold(unit, bands, least), devices)
            first += 1
        elif isinstance(stage, Tie):
            _tie(graphs, stage, first, fold(unit, bands, least), devices)
            first += 1
        else:
            first = _logic_stage(graphs, stage, first, next(shapes), unit, bands, least, counters, devices)
    devices.sort(key=lambda device: (device.row, int(device.name[2:])))
    return Network(recipe.cell, recipe.inputs, recipe.outputs, recipe.stages, devices, graphs["n"], graphs["p"],
                   recipe.flop)


def _logic_stage(graphs, stage, first, trees, unit, bands, least, counters, devices):
    """Sized and folded devices of one stage's ordered trees; returns the next device number."""
    chains = {row: tree.chain_lengths(trees[row]) for row in trees}
    sizes = {}
    for leaf in tree.leaves(trees["n"]):
        widths = {row: sized(chains[row][leaf.index], unit[row], bands[row], stage.drive) for row in trees}
        sizes[leaf.index] = fold(widths, bands, least)
    for row in ("n", "p"):
        _place(graphs[row], trees[row], stage.output, RAILS[row], row, sizes, counters[row], devices)
    return first + len(sizes)


def _pass_gate(graphs, stage, number, size, devices):
    """One NMOS gated by `on` and one PMOS gated by `off`, both between the pass net and the output."""
    fingers, finger_w = size
    for row, gate in (("n", stage.on), ("p", stage.off)):
        name = f"m{row}{number}"
        devices.append(Device(name, row, gate, stage.output, stage.source, fingers, finger_w[row]))
        for finger in range(fingers):
            graphs[row].add_edge(stage.output, stage.source, key=f"{name}.{finger}", gate=gate, device=name,
                                 w=finger_w[row])


def _tie(graphs, stage, number, size, devices):
    """The output device to the rail of the level, its gate on a net that a
    diode-connected device of the other type holds near the other rail."""
    fingers, finger_w = size
    drive = "p" if stage.level else "n"
    hold = "n" if stage.level else "p"
    held = f"{hold}1"
    for row, drain in ((drive, stage.output), (hold, held)):
        name = f"m{row}{number}"
        devices.append(Device(name, row, held, drain, RAILS[row], fingers, finger_w[row]))
        for finger in range(fingers):
            graphs[row].add_edge(drain, RAILS[row], key=f"{name}.{finger}", gate=held, device=name, w=finger_w[row])


def _place(graph, node, top, bottom, row, sizes, counter, devices):
    """Fingers of a subtree between two nets, the top one nearer the output."""
    if isinstance(node, tree.Leaf):
        fingers, finger_w = sizes[node.index]
        name = f"m{row}{node.index}"
        devices.append(Device(name, row, node.net, top, bottom, fingers, finger_w[row]))
        for finger in range(fingers):
            graph.add_edge(top, bottom, key=f"{name}.{finger}", gate=node.net, device=name, w=finger_w[row])
        return
    if node.op == tree.PARALLEL:
        for child in node.children:
            _place(graph, child, top, bottom, row, sizes, counter, devices)
        return
    # Series nets keep the form that recipes.INTERNAL_NET refuses as a pin name.
    upper = top
    for position, child in enumerate(node.children):
        lower = bottom if position == len(node.children) - 1 else f"{row}{next(counter)}"
        _place(graph, child, upper, lower, row, sizes, counter, devices)
        upper = lower


# ----------------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------------


def microns(value_nm):
    return f"{value_nm / 1000:g}"


def stage_json(stage):
    if isinstance(stage, Pass):
        return {"output": stage.output, "pass": stage.source, "on": stage.on, "off": stage.off}
    if isinstance(stage, Tie):
        return {"output": stage.output, "level": stage.level}
    if stage.pullup == "mirror":
        return {"output": stage.output, "pulldown": stage.pulldown, "pullup": "mirror"}
    return {"output": stage.output, "pulldown": stage.pulldown}


def to_json(network, units):
    entry = {
        "cell": network.cell,
        "kind": "tie" if any(isinstance(stage, Tie) for stage in network.stages) else "logic",
        "ports": network.ports,
        "inputs": network.inputs,
        "outputs": network.outputs,
        "stages": [stage_json(stage) for stage in network.stages],
        "devices": [
            {
                "name": device.name,
                "model": MODELS[device.row],
                "d": device.drain,
                "g": device.gate,
                "s": device.source,
                "b": RAILS[device.row],
                "w": microns(device.w),
                "l": microns(int(round(units["l"] * 1000))),
                "ng": device.fingers,
            }
            for device in network.devices
        ],
    }
    if network.flop:
        entry["flop"] = dict(network.flop)
    return entry


def plain_json(recipe):
    """Tap and fill cells: supplies only."""
    entry = {"cell": recipe.cell, "kind": recipe.kind, "ports": ["VDD", "VSS"], "inputs": [], "outputs": [], "stages": [], "devices": []}
    if recipe.kind == "fill":
        entry["sites"] = recipe.sites
    return entry
