# ----------------------------------------------------------------------------
# flop.py
# Clocked arcs, constraints and leakage of a flip-flop
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy

from irstack.characterise import arcs, bisect, leakage, measure, ngspice, pool, timing

ROLES    = ("clock", "data", "clear", "q", "qn")
INPUTS   = ("clock", "data", "clear")
OUTPUTS  = ("q", "qn")

# constraint slews, taken from the delay slews as the kit's CONSTRAINT_4x4 does
CONSTRAINT_INDICES = (0, 2, 3, 4)
CONSTRAINT_SLEWS   = tuple(timing.SLEWS[index] for index in CONSTRAINT_INDICES)

PUSH_OUT    = 0.10           # clock-to-output push-out a trial may show
RAIL_SHARE  = 0.1            # share of the supply a settled output may sit off its rail
WINDOW      = 10.0           # ns after the slowest ramp that an edge run may last
READY       = 0.2            # ns, start of a trial's first edge
FAR         = 5.0            # ns between the edges of a reference trial
TRIAL_TAIL  = 3.0            # ns after the last edge that a trial may last

CONSTRAINT_TABLES = (
    # kind,          pin,     related, timing type,        table
    ("setup_rise",   "data",  "clock", "setup_rising",     "rise_constraint"),
    ("setup_fall",   "data",  "clock", "setup_rising",     "fall_constraint"),
    ("hold_rise",    "data",  "clock", "hold_rising",      "rise_constraint"),
    ("hold_fall",    "data",  "clock", "hold_rising",      "fall_constraint"),
    ("recovery",     "clear", "clock", "recovery_rising",  "rise_constraint"),
    ("removal",      "clear", "clock", "removal_rising",   "rise_constraint"),
)
WIDTH_TABLES = (
    # kind,                 pin,     table
    ("width_clock_high",   "clock", "rise_constraint"),
    ("width_clock_low",    "clock", "fall_constraint"),
    ("width_clear_low",    "clear", "fall_constraint"),
)
# A reset pulse must clear the cell with the clock at either level, so its
# width is the greater of the two.
CLEAR_STATES = ("width_clear_clock_low", "width_clear_clock_high")


class FlopError(ValueError):
    """A flip-flop network or bench that cannot be characterised."""


# ----------------------------------------------------------------------------
# Roles and stored states
# ----------------------------------------------------------------------------


def roles_of(network):
    """Pin of each role from the network's flop key, checked against its ports."""
    cell = network.get("cell", "network")
    flop = network.get("flop")
    if not isinstance(flop, dict):
        raise FlopError(f"{cell}: the flop key is not a table of roles")
    unknown = sorted(set(flop) - set(ROLES))
    if unknown:
        raise FlopError(f"{cell}: flop role {unknown[0]!r} is none of {', '.join(ROLES)}")
    missing = [role for role in ROLES if role not in flop]
    if missing:
        raise FlopError(f"{cell}: the flop has no {missing[0]} pin; a flop without clear is not characterised")
    pins = [flop[role] for role in ROLES]
    if len(set(pins)) != len(pins):
        raise FlopError(f"{cell}: a pin has two flop roles")
    if sorted(network["inputs"]) != sorted(flop[role] for role in INPUTS):
        raise FlopError(f"{cell}: inputs {', '.join(network['inputs'])} are not the clock, data and clear pins")
    if sorted(network["outputs"]) != sorted(flop[role] for role in OUTPUTS):
        raise FlopError(f"{cell}: outputs {', '.join(network['outputs'])} are not the q and qn pins")
    return dict(flop)


def _conducts(stage, levels):
    return levels[stage["on"]] or not levels[stage["off"]]


def settle(network, inputs, stored):
    """Level of every net with the inputs applied and q holding stored.

    A net driven by transmission gates follows the one that conducts, or
    keeps its charge where none does. Every level of the gated nets is tried,
    and the one consistent state with q equal to stored is returned, or None
    where the inputs force q to the other level.
    """
    roles = roles_of(network)
    stages = network["stages"]
    gated = sorted({stage["output"] for stage in stages if "pass" in stage})
    logic = [stage for stage in stages if "pass" not in stage]
    for stage in stages:
        keys = {"output", "pass", "on", "off"} if "pass" in stage else {"output", "pulldown"}
        if not isinstance(stage, dict) or set(stage) != keys:
            raise FlopError(f"{network['cell']}: stage {stage!r} is neither a gate nor a transmission gate")

    found = []
    for bits in itertools.product((False, True), repeat=len(gated)):
        levels = {pin: bool(inputs[pin]) for pin in network["inputs"]}
        levels.update(zip(gated, bits))
        for _ in range(len(logic) + 1):
            changed = False
            for stage in logic:
                try:
                    value = not arcs.pulls_down(stage["pulldown"], levels)
                except arcs.ArcError:
                    continue
                if levels.get(stage["output"]) != value:
                    levels[stage["output"]] = value
                    changed = True
            if not changed:
                break
        undriven = [net for stage in stages for net in (stage["output"], stage.get("on"), stage.get("off"),
                                                         stage.get("pass")) if net is not None and net not in levels]
        if undriven:
            raise FlopError(f"{network['cell']}: net {undriven[0]} has no level")

        held = all(levels[stage["pass"]] == levels[stage["output"]]
                   for stage in stages if "pass" in stage and _conducts(stage, levels))
        if held and levels[roles["q"]] == stored and levels[roles["qn"]] != stored:
            found.append(levels)

    if len({tuple(sorted(levels.items())) for levels in found}) > 1:
        raise FlopError(f"{network['cell']}: more than one state holds q at {int(stored)} "
                        f"with {arcs.when_text(inputs)}")
    return found[0] if found else None


def states(network):
    """Every input vector with every q it can hold, with the level of every net."""
    roles = roles_of(network)
    found = []
    for vector in arcs.vectors(network):
        for stored in (False, True):
            levels = settle(network, vector, stored)
            if levels is None:
                continue
            shown = {**vector, roles["q"]: stored, roles["qn"]: not stored}
            found.append({"when": arcs.when_text(shown), "inputs": vector, "levels": levels})
    return found


# ----------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------


def _level(share):
    if share == 0:
        return "0"
    if share == 1:
        return "{vdd}"
    return f"{{vdd*{share:.9g}}}"


def _time(value):
    return f"{value:.9g}n"


def pwl_points(initial, edges):
    """Corners (ns, share of the supply) of a pin that starts at initial and
    toggles at each (50 % time, slew) edge.

    Two edges of one slew may be closer than their ramp, as in a narrow
    pulse; the waveform then turns where the two ramps meet and never
    reaches the rail, while its 50 % crossings stay where given.
    """
    level = 1.0 if initial else 0.0
    points = [(0.0, level)]
    previous = None
    for t50, slew in edges:
        full = timing.ramp(slew)
        start, end = t50 - full / 2, t50 + full / 2
        target = 1.0 - level
        if previous is not None and start < previous["end"]:
            if previous["turned"] or slew != previous["slew"] or t50 < previous["t50"]:
                raise FlopError(f"edges at {previous['t50']:.4g} and {t50:.4g} ns overlap")
            turn = (previous["t50"] + t50) / 2
            reached = (turn - previous["start"]) / full
            points[-1] = (turn, target + (level - target) * reached)
            points.append((end, target))
            turned = True
        else:
            if start < points[-1][0] or (start == points[-1][0] and previous is None):
                raise FlopError(f"an edge at {t50:.4g} ns starts before {points[-1][0]:.4g} ns")
            if start > points[-1][0]:
                points.append((start, level))
            points.append((end, target))
            turned = False
        previous = {"start": start, "end": end, "t50": t50, "slew": slew, "turned": turned}
        level = target
    return points


def pwl(initial, edges):
    """PWL source text of pwl_points(), or a constant where there is no edge."""
    if not edges:
        return _level(1.0 if initial else 0.0)
    return "pwl(" + " ".join(f"{_time(t)} {_level(share)}" for t, share in pwl_points(initial, edges)) + ")"


def alter_command(source, points, vdd):
    """ngspice command that gives a PWL source new corners."""
    values = " ".join(f"{t:.9g}n {share * vdd:.9g}" for t, share in points)
    return f"alter @{source}[pwl] = [ {values} ]"


def node(port, k):
    if port == "VSS":
        return "0"
    return f"{port.lower()}_{k}"


def net_node(network, net, k):
    """Node of a stage net of instance k: its port node or the net inside the instance."""
    if net in network["outputs"]:
        return node(net, k)
    return f"x{k}.{net.lower()}"


def stage_nets(network):
    """Every net a stage drives, outputs included, in stage order."""
    nets = []
    for stage in network["stages"]:
        if stage["output"] not in nets:
            nets.append(stage["output"])
    return nets


def held_state(network, inputs, stored):
    """Level of every net with the inputs applied and q holding stored."""
    levels = settle(network, inputs, stored)
    if levels is None:
        raise FlopError(f"{network['cell']}: q cannot hold {int(stored)} with {arcs.when_text(inputs)}")
    return levels


def instance(k, ports, network, waves, loads, label, start=None):
    """Sources, instance nodes, loads and node sets of one instance.

    waves maps input pins to PWL text. start, the level of every net when
    the run begins, becomes a .nodeset, so the run starts from that state's
    DC operating point.
    """
    missing = [pin for pin in [*network["inputs"], *network["outputs"], "VDD", "VSS"] if pin not in ports]
    if missing:
        raise ngspice.RunError(f"the netlist has no port {missing[0]}")
    nodes, sources = [], [(f"v{node('VDD', k)}", node("VDD", k), "{vdd}")]
    for port in ports:
        if port in network["inputs"]:
            sources.append((f"v{node(port, k)}", node(port, k), waves[port]))
        elif port not in network["outputs"] and port not in ("VDD", "VSS"):
            raise ngspice.RunError(f"port {port} of the netlist is not a port of the network")
        nodes.append(node(port, k))
    capacitors = [(f"cl_{output.lower()}_{k}", node(output, k), timing.number(load))
                  for output, load in loads.items() if load]
    nodeset = [(net_node(network, net, k), start[net]) for net in stage_nets(network)] if start else []
    return {"label": label, "sources": sources, "nodes": nodes, "loads": capacitors, "nodeset": nodeset}


def condition(node_name, above, level):
    return f"v({node_name}) {'>' if above else '<'} {level:.9g}"


def settled_conditions(network, levels, k, vdd, band, nets=None):
    """ngspice conditions that each net of instance k (every stage net unless
    given) lies within band of its level."""
    return [condition(net_node(network, net, k), levels[net], vdd - band * vdd if levels[net] else band * vdd)
            for net in nets or stage_nets(network)]


def stop_command(after, conditions):
    """One breakpoint: every condition holds after the time given in ns."""
    return "stop when " + " when ".join([f"time > {after:.9g}e-9", *conditions])


def run(cell, title, corner, models, netlist, folder, name, kit, instances, stop, vectors, stops=()):
    """Time and waves of one transient, whether a breakpoint ended it, and the CPU seconds.

    Trials keep the 10 ps step limit of the delay runs. A setup edge found
    with a 50 ps limit lay 27 ps from the one found with 10, 5 and 2 ps.
    """
    data = f"{name}.txt"
    text = ngspice.render("flop.sp.j2", cell=cell, title=title, corner=corner, model_dir=str(models),
                          netlist=str(Path(netlist).resolve()), instances=instances, step=timing.STEP,
                          max_step=timing.MAX_STEP, stop=f"{stop:.9g}", data=data, vectors=vectors,
                          stops=list(stops))
    stdout, cpu = ngspice.run(text, folder, name, kit)
    time, waves = ngspice.read_table(Path(folder) / data, vectors)
    return time, waves, ngspice.stopped(stdout), cpu


# ----------------------------------------------------------------------------
# Edge runs
# ----------------------------------------------------------------------------

# Each delay, energy and pin charge comes from one input edge, started from
# the DC state before it, and the run ends once every net has settled.
LIMIT = round(timing.ramp(max(timing.SLEWS)) + WINDOW, 3)


@dataclass(frozen=True)
class Edge:
    role: str                # input that switches at FIRST
    rising: bool
    before: tuple            # ((role, level), ...) of the inputs before the edge
    stored: bool             # q before the edge
    after: bool              # q once the edge has settled

    def inputs(self, roles, final=False):
        levels = dict(self.before)
        if final:
            levels[self.role] = self.rising
        return {roles[role]: level for role, level in levels.items()}


def edge_instance(k, ports, network, roles, edge, slew, loads, label):
    waves = {}
    for role, level in edge.before:
        edges = [(timing.FIRST + timing.ramp(slew) / 2, slew)] if role == edge.role else []
        waves[roles[role]] = pwl(level, edges)
    start = held_state(network, edge.inputs(roles), edge.stored)
    point = instance(k, ports, network, waves, loads, label, start)
    point["final"] = held_state(network, edge.inputs(roles, final=True), edge.after)
    return point


def edge_run(cell, title, network, grid, corner, models, netlist, folder, name, kit, vectors, nets=None):
    """Time and waves of one run of edge instances, and the CPU seconds; a run
    that ends before the nets (every stage net unless given) of every
    instance have settled fails."""
    vdd = corner["vdd"]
    band = timing.STOP_BAND * measure.SETTLE
    conditions = [text for point in grid
                  for text in settled_conditions(network, point["final"], point["index"], vdd, band, nets)]
    _, ramped, _ = timing.timeline()
    stop = round(timing.FIRST + LIMIT, 3)
    time, waves, stopped, cpu = run(cell, title, corner, models, netlist, folder, name, kit, grid, stop, vectors,
                                    [stop_command(ramped, conditions)])
    if not stopped:
        raise measure.MeasureError(f"{title}: the run reached {stop:g} ns before every net of every point settled "
                                   f"within {band:.2%} of its rail")
    return time, waves, cpu


# ----------------------------------------------------------------------------
# Clock-to-output and clear tables
# ----------------------------------------------------------------------------

# measured edges: input role, input rising, inputs before, q before, q after
DELAY_EDGES = (
    Edge("clock", True, (("clock", False), ("data", True), ("clear", True)), False, True),
    Edge("clock", True, (("clock", False), ("data", False), ("clear", True)), True, False),
    Edge("clear", False, (("clock", True), ("data", True), ("clear", True)), True, False),
)


def delay_grid(network, roles, ports, drive, loaded, edge):
    grid = []
    for i, slew in enumerate(timing.SLEWS):
        for j, load in enumerate(timing.loads(drive)):
            k = i * len(timing.LOADS) + j
            label = f"slew {timing.number(slew)} ns, load {timing.number(load)} pF on {loaded}"
            point = edge_instance(k, ports, network, roles, edge, slew, {loaded: load}, label)
            grid.append({**point, "grid": (i, j), "index": k, "load": load})
    return grid


def delay_vectors(roles, grid, role):
    vectors = []
    for point in grid:
        k = point["index"]
        vectors += [f"v({node(roles[name], k)})" for name in (role, "q", "qn")]
        vectors.append(f"i(v{node('VDD', k)})")
    return vectors


def delay_point(time, waves, roles, point, loaded, edge, vdd):
    """Delay, slew and energy of the loaded output's edge at one grid point."""
    k = point["index"]
    other = roles["qn"] if loaded == roles["q"] else roles["q"]
    supply = waves[f"i(v{node('VDD', k)})"]
    loaded_rising = edge.after if loaded == roles["q"] else not edge.after
    vin = waves[f"v({node(roles[edge.role], k)})"]
    start = timing.FIRST * 1e-9
    figures = measure.edge(time, vin, waves[f"v({node(loaded, k)})"], vdd, edge.rising, loaded_rising,
                           start, time[-1])
    beside = measure.edge(time, vin, waves[f"v({node(other, k)})"], vdd, edge.rising, not loaded_rising,
                          start, time[-1])
    settled = max(figures["settled"], beside["settled"])
    quiescent = -vdd * float(numpy.interp(start - timing.QUIET * 1e-9, time, supply))
    drawn = measure.supply_energy(time, vdd, supply, start, settled)
    energy = measure.internal_energy(drawn, quiescent, settled - start, point["load"] * 1e-12, vdd, loaded_rising)
    return "rise" if loaded_rising else "fall", {"delay": figures["delay"] * 1e9,
                                                  "transition": figures["slew"] * 1e9, "energy": energy * 1e12}


def delay_tables(cell, roles, network, ports, corner, models, netlist, folder, kit, drive, loaded):
    """Clock and clear tables of one output, loaded alone, and the CPU seconds."""
    tables, cpu = {}, 0.0
    for number, edge in enumerate(DELAY_EDGES):
        grid = delay_grid(network, roles, ports, drive, loaded, edge)
        title = f"{roles[edge.role]} {'rising' if edge.rising else 'falling'} to {loaded}"
        time, waves, seconds = edge_run(cell, title, network, grid, corner, models, netlist, folder,
                                        f"delay_{loaded.lower()}_{number}", kit,
                                        delay_vectors(roles, grid, edge.role), network["outputs"])
        cpu += seconds
        for point in grid:
            i, j = point["grid"]
            try:
                output_edge, figures = delay_point(time, waves, roles, point, loaded, edge, corner["vdd"])
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{title}, {point['label']}: {error}") from None
            found = tables.setdefault(edge.role, {})
            for name, key in ((f"cell_{output_edge}", "delay"), (f"{output_edge}_transition", "transition"),
                              (f"{output_edge}_power", "energy")):
                found.setdefault(name, timing.empty())[i][j] = figures[key]
    return tables, cpu


# ----------------------------------------------------------------------------
# Clock energy and pin capacitance
# ----------------------------------------------------------------------------


def clock_edges(rising):
    """Clock edges that leave q as it is, with q held low and high."""
    return [Edge("clock", rising, (("clock", not rising), ("data", stored), ("clear", True)), stored, stored)
            for stored in (False, True)]


# pin charge benches: input role, state, edge with the input rising, edge with it falling
CHARGE_EDGES = (
    ("data", "clock low",
     Edge("data", True, (("clock", False), ("data", False), ("clear", True)), False, False),
     Edge("data", False, (("clock", False), ("data", True), ("clear", True)), False, False)),
    ("data", "clock high",
     Edge("data", True, (("clock", True), ("data", False), ("clear", True)), False, False),
     Edge("data", False, (("clock", True), ("data", True), ("clear", True)), False, False)),
    ("clear", "q high",
     Edge("clear", True, (("clock", False), ("data", True), ("clear", False)), False, False),
     Edge("clear", False, (("clock", False), ("data", True), ("clear", True)), True, False)),
)


def clock_grid(network, roles, ports, drive, rising):
    """Clock edges at every slew and stored level, and the data and clear
    pins switched at the capacitance slew, all with one input edge each."""
    load = timing.loads(drive)[timing.CAPACITANCE_POINT[1]]
    loads = {roles["q"]: load, roles["qn"]: load}
    grid = []
    for i, slew in enumerate(timing.SLEWS):
        for edge in clock_edges(rising):
            label = f"clock {'rising' if rising else 'falling'} at slew {timing.number(slew)} ns, " \
                    f"q held at {int(edge.stored)}"
            point = edge_instance(len(grid), ports, network, roles, edge, slew, loads, label)
            grid.append({**point, "kind": "clock", "slew": i, "edge": edge, "index": len(grid)})

    slew = timing.SLEWS[timing.CAPACITANCE_POINT[0]]
    for role, state, up, down in CHARGE_EDGES:
        edge = up if rising else down
        label = f"{roles[role]} {'rising' if rising else 'falling'}, {state}"
        point = edge_instance(len(grid), ports, network, roles, edge, slew, loads, label)
        grid.append({**point, "kind": role, "edge": edge, "index": len(grid)})
    return grid


def clock_vectors(roles, grid):
    vectors = []
    for point in grid:
        k = point["index"]
        pin = roles[point["kind"]]
        vectors += [f"v({node(roles['q'], k)})", f"i(v{node('VDD', k)})", f"i(v{node(pin, k)})"]
    return vectors


def _window(time, supply, driver, vdd):
    """Internal energy in pJ and input charge in pC from the edge to the end of the run."""
    start, stop = timing.FIRST * 1e-9, time[-1]
    quiescent = -vdd * float(numpy.interp(start - timing.QUIET * 1e-9, time, supply))
    drawn = measure.supply_energy(time, vdd, supply, start, stop)
    energy = measure.internal_energy(drawn, quiescent, stop - start, 0.0, vdd, False)
    charge = measure.integral(time, driver, start, stop)
    return energy * 1e12, abs(charge) * 1e12


def clock_tables(runs, roles, vdd):
    """Clock energy by slew (greatest over the stored level) and pin capacitance.

    runs maps True (inputs rising) and False to the grid, time and waves of a run.
    """
    power = {True: [[] for _ in timing.SLEWS], False: [[] for _ in timing.SLEWS]}
    charges = {}
    for rising, (grid, time, waves) in runs.items():
        for point in grid:
            k = point["index"]
            supply = waves[f"i(v{node('VDD', k)})"]
            pin = roles[point["kind"]]
            energy, charge = _window(time, supply, waves[f"i(v{node(pin, k)})"], vdd)
            if point["kind"] == "clock":
                held = waves[f"v({node(roles['q'], k)})"]
                rail = vdd if point["edge"].stored else 0.0
                if numpy.max(numpy.abs(held - rail)) > RAIL_SHARE * vdd:
                    raise measure.MeasureError(f"{point['label']}: q leaves its rail on a clock edge")
                power[rising][point["slew"]].append(energy)
                if point["slew"] != timing.CAPACITANCE_POINT[0]:
                    continue
            charges.setdefault((pin, rising), []).append(charge)

    capacitance = {}
    for pin in sorted({pin for pin, _ in charges}):
        up = max(charges[(pin, True)]) / vdd
        down = max(charges[(pin, False)]) / vdd
        capacitance[pin] = {"capacitance": round((up + down) / 2, 9), "rise_capacitance": up,
                            "fall_capacitance": down}
    return {"rise_power": [max(values) for values in power[True]],
            "fall_power": [max(values) for values in power[False]]}, capacitance


def clock_run(cell, roles, network, ports, corner, models, netlist, folder, kit, drive):
    runs, cpu = {}, 0.0
    for rising in (True, False):
        grid = clock_grid(network, roles, ports, drive, rising)
        title = f"clock energy and pin charge, inputs {'rising' if rising else 'falling'}"
        time, waves, seconds = edge_run(cell, title, network, grid, corner, models, netlist, folder,
                                        f"clock_{'rise' if rising else 'fall'}", kit, clock_vectors(roles, grid))
        runs[rising] = (grid, time, waves)
        cpu += seconds
    return clock_tables(runs, roles, corner["vdd"]), cpu


# ----------------------------------------------------------------------------
# Constraint trials
# ----------------------------------------------------------------------------


@dataclass
class Trial:
    waves: dict              # role to (initial level, [(50 % time, slew), ...])
    event: tuple             # (role, 50 % time) the outputs are timed from
    q: object                # True: q rises, False: q falls, None: q stays low
    stored: bool             # q when the trial starts
    stop: float = 0.0
    settled_after: float = 0.0

    def inputs(self, roles, final=False):
        """Input levels at the start, or once every edge has passed."""
        found = {}
        for role, (initial, edges) in self.waves.items():
            found[roles[role]] = bool(initial) != (final and len(edges) % 2 == 1)
        return found


def _trial(kind, value, constrained, related, test):
    """Stimuli of one trial with its clock or clear test edge at test."""
    clock = (test, related)
    if kind == "setup_rise":
        waves = {"data": (False, [(test - value, constrained)]), "clock": (False, [clock]), "clear": (True, [])}
        return Trial(waves, ("clock", test), True, False)
    if kind == "setup_fall":
        waves = {"data": (True, [(test - value, constrained)]), "clock": (False, [clock]), "clear": (True, [])}
        return Trial(waves, ("clock", test), False, True)
    if kind == "hold_rise":
        waves = {"data": (False, [(test + value, constrained)]), "clock": (False, [clock]), "clear": (True, [])}
        return Trial(waves, ("clock", test), False, True)
    if kind == "hold_fall":
        waves = {"data": (True, [(test + value, constrained)]), "clock": (False, [clock]), "clear": (True, [])}
        return Trial(waves, ("clock", test), True, False)
    if kind == "recovery":
        waves = {"data": (True, []), "clock": (False, [clock]), "clear": (False, [(test - value, constrained)])}
        return Trial(waves, ("clock", test), True, False)
    if kind == "removal":
        waves = {"data": (True, []), "clock": (False, [clock]), "clear": (False, [(test + value, constrained)])}
        return Trial(waves, ("clock", test), None, False)
    if kind == "width_clock_high":
        waves = {"data": (True, []), "clock": (False, [(test, constrained), (test + value, constrained)]),
                 "clear": (True, [])}
        return Trial(waves, ("clock", test), True, False)
    if kind == "width_clock_low":
        waves = {"data": (True, []), "clock": (True, [(test - value, constrained), (test, constrained)]),
                 "clear": (True, [])}
        return Trial(waves, ("clock", test), True, False)
    if kind in CLEAR_STATES:
        waves = {"data": (True, []), "clock": (kind == "width_clear_clock_high", []),
                 "clear": (True, [(test, constrained), (test + value, constrained)])}
        return Trial(waves, ("clear", test), False, True)
    raise FlopError(f"no trial of kind {kind!r}")


def trial_bench(kind, value, constrained, related):
    """Stimuli of one trial; value in ns is the constraint or pulse width tried.

    Each trial starts from the DC state that its first edge needs, with q
    held at the trial's stored level, and its first edge starts at READY.
    """
    if kind.startswith("width") and value < 0:
        raise FlopError(f"{kind}: a pulse of {value * 1e3:.0f} ps has no width")
    trial = _trial(kind, value, constrained, related, 0.0)
    lead = min(t50 - timing.ramp(slew) / 2 for _, edges in trial.waves.values() for t50, slew in edges)
    trial = _trial(kind, value, constrained, related, round(READY - lead, 6))
    last = max(t50 + timing.ramp(slew) / 2 for _, edges in trial.waves.values() for t50, slew in edges)
    trial.settled_after = round(last, 6)
    trial.stop = round(last + TRIAL_TAIL, 3)
    return trial


def trial_outcome(time, q, qn, trial, vdd):
    """Delay in ns of each output from the test edge, None where it never
    switched, and whether each ends on its rail. Where q must stay low, any
    crossing of half the supply counts as a switch."""
    _, event = trial.event
    found = {}
    for name, wave, rising in (("q", q, trial.q is not False), ("qn", qn, trial.q is False)):
        try:
            delay = measure.crossing(time, wave, 0.5 * vdd, rising, READY * 1e-9) * 1e9 - event
        except measure.MeasureError:
            delay = None
        rail = vdd if rising != (trial.q is None) else 0.0
        found[name] = {"delay": delay, "switched": delay is not None,
                       "settled": abs(wave[-1] - rail) <= RAIL_SHARE * vdd}
    return found


def judge(outcome, reference, stays):
    """Whether a trial captured as the reference did, within the push-out."""
    for name, figures in outcome.items():
        if not figures["settled"]:
            return False
        if stays:
            if figures["switched"]:
                return False
        elif figures["delay"] is None or figures["delay"] > (1 + PUSH_OUT) * reference[name]:
            return False
    return True


def trial_stops(network, roles, trial, final, vdd, reference):
    """Breakpoints of one trial, each ending it once its outcome is fixed.

    Every net at its final level after the last edge ends a trial of
    either outcome, because the latches then hold. An output that has not
    crossed half the supply by its push-out limit fails a capture, and an
    output that crosses fails a trial where q must stay low.
    """
    half = 0.5 * vdd
    _, event = trial.event
    stops = [stop_command(trial.settled_after, settled_conditions(network, final, 0, vdd, RAIL_SHARE))]
    for role, rising in (("q", trial.q is not False), ("qn", trial.q is False)):
        output = node(roles[role], 0)
        if trial.q is None:
            stops.append(stop_command(READY, [condition(output, rising, half)]))
        elif reference is not None:
            limit = event + (1 + PUSH_OUT) * reference[role]
            stops.append(stop_command(limit, [condition(output, not rising, half)]))
    return stops


def decided(time, waves, network, roles, trial, final, outcome, vdd, reference):
    """Whether a trial's run went far enough for its outcome to be fixed."""
    end = time[-1] * 1e9
    if end >= trial.stop - 1e-6:
        return True
    if end >= trial.settled_after and all(
            abs(waves[f"v({net_node(network, net, 0)})"][-1] - (vdd if final[net] else 0.0)) <= RAIL_SHARE * vdd
            for net in stage_nets(network)):
        return True
    if trial.q is None:
        return any(figures["switched"] for figures in outcome.values())
    if reference is None:
        return False
    _, event = trial.event
    return any(outcome[role]["delay"] is None and end > event + (1 + PUSH_OUT) * reference[role]
               for role in OUTPUTS)


@dataclass
class Bench:
    """Trials of one cell and corner, run in an ngspice session per start state."""

    cell: str
    roles: dict
    network: dict
    ports: list
    corner: dict
    models: Path
    netlist: Path
    folder: Path
    kit: Path
    load: float
    cpu: float = 0.0
    session: object = None
    state: tuple = ()
    opened: int = 0

    def open(self, start, points):
        """A session whose circuit starts from the held state start."""
        self.close()
        waves = {pin: "pwl(" + " ".join(f"{_time(t)} {_level(share)}" for t, share in corners) + ")"
                 for pin, corners in points.items()}
        loads = {self.roles["q"]: self.load, self.roles["qn"]: self.load}
        label = "trials from " + arcs.when_text({net: start[net] for net in stage_nets(self.network)})
        instances = [instance(0, self.ports, self.network, waves, loads, label, start)]
        deck = ngspice.render("flop.sp.j2", cell=self.cell, title=label, corner=self.corner,
                              model_dir=str(self.models), netlist=str(Path(self.netlist).resolve()),
                              instances=instances, session=True)
        self.state = tuple(sorted(start.items()))
        self.session = ngspice.Session(deck, self.folder, f"trials_{self.opened}", self.kit)
        self.opened += 1

    def close(self):
        """Ends the open session and counts its CPU seconds."""
        if self.session is not None:
            session, self.session = self.session, None
            self.cpu += session.close()

    def kill(self):
        if self.session is not None:
            session, self.session = self.session, None
            session.kill()

    def simulate(self, start, points, stop, stops, vectors):
        """Time and waves of one trial."""
        if self.session is None or self.state != tuple(sorted(start.items())):
            self.open(start, points)
        commands = ["destroy all", "delete all"]
        commands += [alter_command(f"v{node(pin, 0)}", corners, self.corner["vdd"]) for pin, corners in points.items()]
        commands += list(stops)
        commands += [f"tran {timing.STEP}p {stop:.9g}n 0 {timing.MAX_STEP}p", f"wrdata trial.txt {' '.join(vectors)}"]
        self.session.command(commands)
        return ngspice.read_table(Path(self.folder) / "trial.txt", vectors)

    def outcome(self, kind, value, constrained, related, reference=None):
        """Outcome of one trial and the trial; reference, the delays of a
        capture far from its limit, lets a late capture end the run."""
        trial = trial_bench(kind, value, constrained, related)
        points = {self.roles[role]: pwl_points(initial, edges) for role, (initial, edges) in trial.waves.items()}
        label = f"{kind} {value * 1e3:.0f} ps, slews {timing.number(constrained)} and {timing.number(related)} ns"
        start = held_state(self.network, trial.inputs(self.roles), trial.stored)
        final = held_state(self.network, trial.inputs(self.roles, final=True), trial.q is True)
        vectors = [f"v({net_node(self.network, net, 0)})" for net in stage_nets(self.network)]
        vdd = self.corner["vdd"]
        stops = trial_stops(self.network, self.roles, trial, final, vdd, reference)
        time, found = self.simulate(start, points, trial.stop, stops, vectors)
        q = found[f"v({node(self.roles['q'], 0)})"]
        qn = found[f"v({node(self.roles['qn'], 0)})"]
        outcome = trial_outcome(time, q, qn, trial, vdd)
        if not decided(time, found, self.network, self.roles, trial, final, outcome, vdd, reference):
            raise FlopError(f"{label}: the trial ended at {time[-1] * 1e9:.4g} ns, before q decided")
        return outcome, trial

    def reference(self, kind, constrained, related):
        """Outcome with the constraint or pulse FAR from its limit."""
        outcome, trial = self.outcome(kind, FAR, constrained, related)
        stays = trial.q is None
        if not all(figures["settled"] for figures in outcome.values()) or \
                any(figures["switched"] == stays for figures in outcome.values()):
            raise FlopError(f"{kind}: the flop does not {'hold' if stays else 'capture'} even "
                            f"{FAR:g} ns from the edge")
        return {name: None if stays else figures["delay"] for name, figures in outcome.items()}, stays

    def trials(self, kind, constrained, related, reference):
        delays, stays = reference

        def passes(value):
            outcome, _ = self.outcome(kind, value / 1000, constrained, related, None if stays else delays)
            return judge(outcome, delays, stays)

        return bisect.Trials(passes)


def constraint_table(bench, kind):
    """4 x 4 edges in ns over the constrained (rows) and clock (columns) slews."""
    references = {}

    def trials_at(i, j):
        if j not in references:
            references[j] = bench.reference(kind, CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[j])
        return bench.trials(kind, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], references[j])

    edges, counts = bisect.table(trials_at, len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    return [[edge / 1000 for edge in row] for row in edges], counts


def width_table(bench, kind):
    """Least pulse width in ns at each constraint slew."""
    def trials_at(_, j):
        slew = CONSTRAINT_SLEWS[j]
        return bench.trials(kind, slew, slew, bench.reference(kind, slew, slew))

    edges, counts = bisect.table(trials_at, 1, len(CONSTRAINT_SLEWS), first=500, floor=0)
    return [edge / 1000 for edge in edges[0]], counts


# ----------------------------------------------------------------------------
# Leakage of every input vector and stored state
# ----------------------------------------------------------------------------


def netlist_nets(netlist, cell):
    """Lower-case net names of a cell's .subckt body."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ngspice.RunError(f"cannot read the netlist {netlist}: {error}") from None
    nets, inside = set(), False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside:
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def leakage_vectors(network, ports, nets):
    found = []
    for k, state in enumerate(states(network)):
        nodes, sources, nodeset = leakage.port_nodes(network, ports, k, state["inputs"], state["levels"])

        # The stored state is set on the internal nets, which must carry the
        # network's names in the netlist.
        for stage in network["stages"]:
            net = stage["output"]
            if net in network["outputs"] or any(net == name for name, _ in nodeset):
                continue
            if net.lower() not in nets:
                raise ngspice.RunError(f"net {net} of the network is not in the netlist")
            if (f"x{k}.{net}", state["levels"][net]) not in nodeset:
                nodeset.append((f"x{k}.{net}", state["levels"][net]))
        found.append({"when": state["when"], "nodes": nodes, "sources": sources, "nodeset": nodeset})
    return found


def leakage_run(cell, network, corner, models, netlist, folder, kit, template="models.sp.j2"):
    """Leakage of every input vector and stored state in pW, and the CPU seconds."""
    ports = ngspice.subckt_ports(netlist, cell)
    vectors = leakage_vectors(network, ports, netlist_nets(netlist, cell))
    text, prints = leakage.deck(cell, corner, models, netlist, vectors, template)
    stdout, cpu = ngspice.run(text, folder, "leakage", kit)
    values = ngspice.read_prints(stdout, prints)
    return leakage.powers(values, vectors, corner["vdd"]), cpu


# ----------------------------------------------------------------------------
# Jobs and the cell's entry
# ----------------------------------------------------------------------------


def parts(roles):
    """Name, benchmark kind and arc text of every job of one flop at one corner."""
    found = [("leakage", "leakage", "leakage"),
             ("clock", "delay", f"{roles['clock']} energy and pin charge")]
    found += [(f"delay_{role}", "delay", f"{roles['clock']} and {roles['clear']} to {roles[role]}")
              for role in OUTPUTS]
    found += [(kind, "constraint", f"{kind} of {roles[pin]} to {roles[related]}")
              for kind, pin, related, _, _ in CONSTRAINT_TABLES]
    found += [(kind, "constraint", f"{kind} of {roles[pin]}") for kind, pin, _ in WIDTH_TABLES
              if kind != "width_clear_low"]
    found += [(kind, "constraint", f"{kind} of {roles['clear']}") for kind in CLEAR_STATES]
    return found


def work(name, cell, network, corner, models, netlist, folder, kit, drive):
    """The result and CPU seconds of one job."""
    roles = roles_of(network)
    place = Path(folder) / name
    try:
        if name == "leakage":
            return leakage_run(cell, network, corner, models, netlist, place, kit)
        ports = ngspice.subckt_ports(netlist, cell)
        if name == "clock":
            return clock_run(cell, roles, network, ports, corner, models, netlist, place, kit, drive)
        if name.startswith("delay_"):
            return delay_tables(cell, roles, network, ports, corner, models, netlist, place, kit, drive,
                                roles[name[len("delay_"):]])
        load = timing.loads(drive)[timing.CAPACITANCE_POINT[1]]
        bench = Bench(cell, roles, network, ports, corner, models, netlist, place, kit, load)
        try:
            found = width_table(bench, name) if name.startswith("width") else constraint_table(bench, name)
        except BaseException:
            bench.kill()
            raise
        bench.close()
        return found, bench.cpu
    except (ngspice.RunError, measure.MeasureError, FlopError, bisect.BracketError) as error:
        raise ngspice.CharacteriseError(cell, name, corner["name"], str(error)) from None


def jobs(cell, network, corner, models, netlist, folder, kit, drive):
    roles = roles_of(network)
    found = []
    for name, kind, arc in parts(roles):
        def job(name=name):
            return work(name, cell, network, corner, models, netlist, folder, kit, drive)
        found.append((name, pool.Job(cell, kind, arc, corner["name"], job)))
    return found


def entry(network, results, drive):
    """Pins, arcs, constraints, pulse widths and leakage of one flop at one corner."""
    roles = roles_of(network)
    missing = [name for name, _, _ in parts(roles) if name not in results]
    if missing:
        raise FlopError(f"{network['cell']}: no result of {missing[0]}")

    clock_power, capacitance = results["clock"]
    inputs = {}
    for pin in network["inputs"]:
        if pin not in capacitance:
            raise FlopError(f"{network['cell']}: no capacitance of {pin}")
        inputs[pin] = dict(capacitance[pin])
    inputs[roles["clock"]]["clock"] = True

    functions = {roles["q"]: "IQ", roles["qn"]: "IQN"}
    outputs = {pin: {"function": functions[pin], "max_capacitance": max(timing.loads(drive))}
               for pin in network["outputs"]}

    found_arcs = []
    for role in OUTPUTS:
        tables = results[f"delay_{role}"]
        clocked = {"pin": roles["clock"], "output": roles[role], "sense": "non_unate", "type": "rising_edge",
                   "when": None, "states": []}
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"):
            clocked[name] = tables["clock"][name]
        found_arcs.append(clocked)
        edge = "fall" if role == "q" else "rise"
        cleared = {"pin": roles["clear"], "output": roles[role],
                   "sense": "positive_unate" if role == "q" else "negative_unate",
                   "type": "clear" if role == "q" else "preset", "when": None, "states": []}
        for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
            cleared[name] = tables["clear"][name]
        found_arcs.append(cleared)

    constraints, trials = [], {}
    for kind, pin, related, timing_type, table in CONSTRAINT_TABLES:
        values, counts = results[kind]
        group = next((group for group in constraints if group["type"] == timing_type), None)
        if group is None:
            group = {"pin": roles[pin], "related_pin": roles[related], "type": timing_type}
            constraints.append(group)
        group[table] = values
        trials[kind] = counts

    widths = []
    for kind, pin, table in WIDTH_TABLES:
        if kind == "width_clear_low":
            values = bisect.worst([results[state][0] for state in CLEAR_STATES])
            for state in CLEAR_STATES:
                trials[state] = results[state][1]
        else:
            values, trials[kind] = results[kind]
        group = next((group for group in widths if group["pin"] == roles[pin]), None)
        if group is None:
            group = {"pin": roles[pin]}
            widths.append(group)
        group[table] = values

    leaks = results["leakage"]
    return {
        "flop": roles,
        "inputs": inputs,
        "outputs": outputs,
        "arcs": found_arcs,
        "constraints": constraints,
        "pulse_widths": widths,
        "clock_power": clock_power,
        "leakage": leaks,
        "cell_leakage_power": leakage.greatest(leaks)["power"],
        "mean_leakage_power": leakage.mean(leaks),
        "slews": list(timing.SLEWS),
        "loads": list(timing.loads(drive)),
        "constraint_slews": list(CONSTRAINT_SLEWS),
        "trials": {kind: sum(sum(row) for row in counts) for kind, counts in trials.items()},
    }
