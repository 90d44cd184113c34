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
WINDOW      = 10.0           # ns after the slowest ramp for both outputs to settle
PREP_SLEW   = 0.1            # ns, edges that set a state and are not measured

# trial timeline in ns: reset released, a capture of the starting state,
# and the test phase from READY on
FIRST       = 0.5
PREP_RISE   = 1.2
PREP_FALL   = 2.2
DATA_SWAP   = 2.6
READY       = 3.0
FAR         = 5.0            # ns between the edges of a reference trial
TRIAL_TAIL  = 3.0            # ns after the last edge for a late flip to show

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


def pwl(initial, edges):
    """PWL source of a pin that starts at initial and toggles at each (50 % time, slew) edge.

    Times are in ns. Two edges of one slew may be closer than their ramp,
    as in a narrow pulse; the waveform then turns where the two ramps meet
    and never reaches the rail, while its 50 % crossings stay where given.
    """
    level = 1.0 if initial else 0.0
    if not edges:
        return _level(level)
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
    return "pwl(" + " ".join(f"{_time(t)} {_level(share)}" for t, share in points) + ")"


def node(port, k):
    if port == "VSS":
        return "0"
    return f"{port.lower()}_{k}"


def instance(k, ports, network, waves, loads, label):
    """Sources, instance nodes and loads of one instance; waves maps input pins to PWL text."""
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
    return {"label": label, "sources": sources, "nodes": nodes, "loads": capacitors}


def run(cell, title, corner, models, netlist, folder, name, kit, instances, stop, vectors):
    """Time and waves of one transient; returns (time, waves, CPU seconds).

    Trials keep the 10 ps step limit of the delay runs. A setup edge found
    with a 50 ps limit lay 27 ps from the one found with 10, 5 and 2 ps.
    """
    data = f"{name}.txt"
    text = ngspice.render("flop.sp.j2", cell=cell, title=title, corner=corner, model_dir=str(models),
                          netlist=str(Path(netlist).resolve()), instances=instances, step=timing.STEP,
                          max_step=timing.MAX_STEP, stop=f"{stop:.9g}", data=data, vectors=vectors)
    _, cpu = ngspice.run(text, folder, name, kit)
    time, waves = ngspice.read_table(Path(folder) / data, vectors)
    return time, waves, cpu


# ----------------------------------------------------------------------------
# Clock-to-output and clear tables
# ----------------------------------------------------------------------------

SLOT = round(timing.ramp(max(timing.SLEWS)) + WINDOW, 3)


def slot(k):
    """Start of the k-th edge slot in ns."""
    return round(FIRST + k * SLOT, 3)


def delay_waves(roles, slew):
    """Clock rises with data high (q rises), with data low (q falls) and again
    with data high; clear then falls (q falls)."""
    full, longest, prep = timing.ramp(slew), timing.ramp(max(timing.SLEWS)), timing.ramp(PREP_SLEW)
    clock = [(slot(k) + full / 2, slew) for k in (1, 2, 3, 4, 5)]
    data = [(slot(2) + longest + prep / 2, PREP_SLEW), (slot(4) + longest + prep / 2, PREP_SLEW)]
    clear = [(FIRST + prep / 2, PREP_SLEW), (slot(6) + full / 2, slew)]
    return {roles["clock"]: pwl(False, clock), roles["data"]: pwl(True, data), roles["clear"]: pwl(False, clear)}


# measured slots: slot, input role, input rising, q rising
DELAY_EDGES = ((1, "clock", True, True), (3, "clock", True, False), (6, "clear", False, False))


def delay_grid(network, roles, ports, drive, loaded):
    grid = []
    for i, slew in enumerate(timing.SLEWS):
        waves = delay_waves(roles, slew)
        for j, load in enumerate(timing.loads(drive)):
            k = i * len(timing.LOADS) + j
            label = f"slew {timing.number(slew)} ns, load {timing.number(load)} pF on {loaded}"
            grid.append({**instance(k, ports, network, waves, {loaded: load}, label), "grid": (i, j),
                         "index": k, "load": load})
    return grid


def delay_vectors(roles, grid):
    vectors = []
    for point in grid:
        k = point["index"]
        vectors += [f"v({node(roles[role], k)})" for role in ("clock", "clear", "q", "qn")]
        vectors.append(f"i(v{node('VDD', k)})")
    return vectors


def delay_point(time, waves, roles, point, loaded, vdd):
    """Edges of the loaded output at one grid point, keyed by (input role, output edge)."""
    k = point["index"]
    other = roles["qn"] if loaded == roles["q"] else roles["q"]
    supply = waves[f"i(v{node('VDD', k)})"]
    found = {}
    for number, role, input_rising, q_rising in DELAY_EDGES:
        start, end = slot(number), slot(number + 1)
        loaded_rising = q_rising if loaded == roles["q"] else not q_rising
        vin = waves[f"v({node(roles[role], k)})"]
        figures = measure.edge(time, vin, waves[f"v({node(loaded, k)})"], vdd, input_rising, loaded_rising,
                               start * 1e-9, end * 1e-9)
        beside = measure.edge(time, vin, waves[f"v({node(other, k)})"], vdd, input_rising, not loaded_rising,
                              start * 1e-9, end * 1e-9)
        settled = max(figures["settled"], beside["settled"])
        quiescent = -vdd * float(numpy.interp((start - timing.QUIET) * 1e-9, time, supply))
        drawn = measure.supply_energy(time, vdd, supply, start * 1e-9, settled)
        energy = measure.internal_energy(drawn, quiescent, settled - start * 1e-9, point["load"] * 1e-12, vdd,
                                         loaded_rising)
        edge = "rise" if loaded_rising else "fall"
        found[(role, edge)] = {"delay": figures["delay"] * 1e9, "transition": figures["slew"] * 1e9,
                               "energy": energy * 1e12}
    return found


def delay_tables(cell, roles, network, ports, corner, models, netlist, folder, kit, drive, loaded):
    """Clock and clear tables of one output, loaded alone, and the CPU seconds."""
    grid = delay_grid(network, roles, ports, drive, loaded)
    vectors = delay_vectors(roles, grid)
    time, waves, cpu = run(cell, f"clock and clear to {loaded}", corner, models, netlist, folder,
                           f"delay_{loaded.lower()}", kit, grid, slot(7), vectors)
    tables = {}
    for point in grid:
        i, j = point["grid"]
        try:
            edges = delay_point(time, waves, roles, point, loaded, corner["vdd"])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{point['label']}: {error}") from None
        for (role, edge), figures in edges.items():
            found = tables.setdefault(role, {})
            for name, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition"),
                              (f"{edge}_power", "energy")):
                found.setdefault(name, timing.empty())[i][j] = figures[key]
    return tables, cpu


# ----------------------------------------------------------------------------
# Clock energy and pin capacitance
# ----------------------------------------------------------------------------


def clock_grid(network, roles, ports, drive):
    """Clock edges that leave q as it is, at every slew and stored level, and
    the data and clear pins toggled at the capacitance slew."""
    prep = timing.ramp(PREP_SLEW)
    load = timing.loads(drive)[timing.CAPACITANCE_POINT[1]]
    loads = {roles["q"]: load, roles["qn"]: load}
    released = (FIRST + prep / 2, PREP_SLEW)
    grid = []
    for i, slew in enumerate(timing.SLEWS):
        full = timing.ramp(slew)
        for stored in (False, True):
            clock = [(slot(1) + prep / 2, PREP_SLEW), (slot(2) + prep / 2, PREP_SLEW),
                     (slot(3) + full / 2, slew), (slot(4) + full / 2, slew)]
            waves = {roles["clock"]: pwl(False, clock), roles["data"]: pwl(stored, []),
                     roles["clear"]: pwl(False, [released])}
            label = f"clock at slew {timing.number(slew)} ns, q held at {int(stored)}"
            grid.append({**instance(len(grid), ports, network, waves, loads, label), "kind": "clock",
                         "slew": i, "stored": stored, "index": len(grid)})

    slew = timing.SLEWS[timing.CAPACITANCE_POINT[0]]
    full = timing.ramp(slew)
    toggled = [(slot(1) + full / 2, slew), (slot(2) + full / 2, slew)]
    benches = (
        ("data", "clock low", {roles["clock"]: pwl(False, []), roles["data"]: pwl(False, toggled)}),
        ("data", "clock high", {roles["clock"]: pwl(False, [(FIRST + 1.0, PREP_SLEW)]),
                                roles["data"]: pwl(False, toggled)}),
        ("clear", "q high", {roles["clock"]: pwl(False, [(slot(1) + prep / 2, PREP_SLEW),
                                                         (slot(2) + prep / 2, PREP_SLEW)]),
                             roles["data"]: pwl(True, [])}),
    )
    for role, state, waves in benches:
        if role == "clear":
            waves[roles["clear"]] = pwl(False, [released, (slot(3) + full / 2, slew), (slot(4) + full / 2, slew)])
            edges = (3, 4)
        else:
            waves[roles["clear"]] = pwl(False, [released])
            edges = (1, 2)
        label = f"{roles[role]} toggled, {state}"
        grid.append({**instance(len(grid), ports, network, waves, loads, label), "kind": role, "edges": edges,
                     "index": len(grid)})
    return grid


def clock_vectors(roles, grid):
    vectors = []
    for point in grid:
        k = point["index"]
        pin = roles["clock"] if point["kind"] == "clock" else roles[point["kind"]]
        vectors += [f"v({node(roles['q'], k)})", f"i(v{node('VDD', k)})", f"i(v{node(pin, k)})"]
    return vectors


def _window(time, supply, driver, start, end, vdd):
    """Internal energy in pJ and input charge in pC between two edges' starts."""
    stop = end - timing.QUIET
    quiescent = -vdd * float(numpy.interp((start - timing.QUIET) * 1e-9, time, supply))
    drawn = measure.supply_energy(time, vdd, supply, start * 1e-9, stop * 1e-9)
    energy = measure.internal_energy(drawn, quiescent, (stop - start) * 1e-9, 0.0, vdd, False)
    charge = measure.integral(time, driver, start * 1e-9, stop * 1e-9)
    return energy * 1e12, abs(charge) * 1e12


def clock_tables(grid, time, waves, roles, vdd):
    """Clock energy by slew (greatest over the stored level) and pin capacitance."""
    rise = [[] for _ in timing.SLEWS]
    fall = [[] for _ in timing.SLEWS]
    charges = {}
    for point in grid:
        k = point["index"]
        supply = waves[f"i(v{node('VDD', k)})"]
        pin = roles["clock"] if point["kind"] == "clock" else roles[point["kind"]]
        driver = waves[f"i(v{node(pin, k)})"]
        if point["kind"] == "clock":
            held = waves[f"v({node(roles['q'], k)})"]
            inside = (time >= slot(3) * 1e-9) & (time <= slot(5) * 1e-9)
            rail = vdd if point["stored"] else 0.0
            if numpy.max(numpy.abs(held[inside] - rail)) > RAIL_SHARE * vdd:
                raise measure.MeasureError(f"{point['label']}: q leaves its rail on a clock edge")
            up, up_charge = _window(time, supply, driver, slot(3), slot(4), vdd)
            down, down_charge = _window(time, supply, driver, slot(4), slot(5), vdd)
            rise[point["slew"]].append(up)
            fall[point["slew"]].append(down)
            if point["slew"] == timing.CAPACITANCE_POINT[0]:
                charges.setdefault(pin, []).append((up_charge, down_charge))
        else:
            first, second = point["edges"]
            _, up_charge = _window(time, supply, driver, slot(first), slot(second), vdd)
            _, down_charge = _window(time, supply, driver, slot(second), slot(second + 1), vdd)
            charges.setdefault(pin, []).append((up_charge, down_charge))

    capacitance = {}
    for pin, pairs in charges.items():
        up = max(pair[0] for pair in pairs) / vdd
        down = max(pair[1] for pair in pairs) / vdd
        capacitance[pin] = {"capacitance": round((up + down) / 2, 9), "rise_capacitance": up,
                            "fall_capacitance": down}
    return {"rise_power": [max(values) for values in rise], "fall_power": [max(values) for values in fall]}, capacitance


def clock_run(cell, roles, network, ports, corner, models, netlist, folder, kit, drive):
    grid = clock_grid(network, roles, ports, drive)
    time, waves, cpu = run(cell, "clock energy and pin charge", corner, models, netlist, folder, "clock", kit,
                           grid, slot(5), clock_vectors(roles, grid))
    return clock_tables(grid, time, waves, roles, corner["vdd"]), cpu


# ----------------------------------------------------------------------------
# Constraint trials
# ----------------------------------------------------------------------------


@dataclass
class Trial:
    waves: dict              # role to (initial level, [(50 % time, slew), ...])
    event: tuple             # (role, 50 % time) the outputs are timed from
    q: object                # True: q rises, False: q falls, None: q stays low
    stop: float


def _trial(kind, value, constrained, related, test):
    """Stimuli of one trial with its test edge at test, and the test-phase edges."""
    released = (FIRST + timing.ramp(PREP_SLEW) / 2, PREP_SLEW)
    prep = [(PREP_RISE, PREP_SLEW), (PREP_FALL, PREP_SLEW)]
    clock = (test, related)
    if kind == "setup_rise":
        waves = {"data": (False, [(test - value, constrained)]), "clock": (False, [clock]),
                 "clear": (False, [released])}
        return Trial(waves, ("clock", test), True, 0.0), [("data", 0), ("clock", 0)]
    if kind == "setup_fall":
        waves = {"data": (True, [(test - value, constrained)]), "clock": (False, prep + [clock]),
                 "clear": (False, [released])}
        return Trial(waves, ("clock", test), False, 0.0), [("data", 0), ("clock", 2)]
    if kind == "hold_rise":
        waves = {"data": (True, [(DATA_SWAP, PREP_SLEW), (test + value, constrained)]),
                 "clock": (False, prep + [clock]), "clear": (False, [released])}
        return Trial(waves, ("clock", test), False, 0.0), [("data", 1), ("clock", 2)]
    if kind == "hold_fall":
        waves = {"data": (True, [(test + value, constrained)]), "clock": (False, [clock]),
                 "clear": (False, [released])}
        return Trial(waves, ("clock", test), True, 0.0), [("data", 0), ("clock", 0)]
    if kind == "recovery":
        waves = {"data": (True, []), "clock": (False, [clock]), "clear": (False, [(test - value, constrained)])}
        return Trial(waves, ("clock", test), True, 0.0), [("clear", 0), ("clock", 0)]
    if kind == "removal":
        waves = {"data": (True, []), "clock": (False, [clock]), "clear": (False, [(test + value, constrained)])}
        return Trial(waves, ("clock", test), None, 0.0), [("clear", 0), ("clock", 0)]
    if kind == "width_clock_high":
        waves = {"data": (True, []), "clock": (False, [(test, constrained), (test + value, constrained)]),
                 "clear": (False, [released])}
        return Trial(waves, ("clock", test), True, 0.0), [("clock", 0)]
    if kind == "width_clock_low":
        waves = {"data": (True, []), "clock": (True, [(test - value, constrained), (test, constrained)]),
                 "clear": (False, [released])}
        return Trial(waves, ("clock", test), True, 0.0), [("clock", 0)]
    if kind in CLEAR_STATES:
        waves = {"data": (True, []), "clock": (False, prep if kind == "width_clear_clock_low" else prep[:1]),
                 "clear": (False, [released, (test, constrained), (test + value, constrained)])}
        return Trial(waves, ("clear", test), False, 0.0), [("clear", 1)]
    raise FlopError(f"no trial of kind {kind!r}")


def trial_bench(kind, value, constrained, related):
    """Stimuli of one trial; value in ns is the constraint or pulse width tried.

    Each trial starts with clear asserted, so q is low. A trial that needs q
    high first captures a one with a clock pulse. The test phase is then
    placed so that its first edge starts at READY, which keeps every trial
    as short as its edges allow.
    """
    if kind.startswith("width") and value < 0:
        raise FlopError(f"{kind}: a pulse of {value * 1e3:.0f} ps has no width")
    trial, test = _trial(kind, value, constrained, related, 0.0)
    lead = min(trial.waves[role][1][index][0] - timing.ramp(trial.waves[role][1][index][1]) / 2
               for role, index in test)
    trial, _ = _trial(kind, value, constrained, related, round(READY - lead, 6))
    last = max(t50 + timing.ramp(slew) / 2 for _, edges in trial.waves.values() for t50, slew in edges)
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


@dataclass
class Bench:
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

    def outcome(self, kind, value, constrained, related):
        trial = trial_bench(kind, value, constrained, related)
        waves = {self.roles[role]: pwl(initial, edges) for role, (initial, edges) in trial.waves.items()}
        loads = {self.roles["q"]: self.load, self.roles["qn"]: self.load}
        label = f"{kind} {value * 1e3:.0f} ps, slews {timing.number(constrained)} and {timing.number(related)} ns"
        instances = [instance(0, self.ports, self.network, waves, loads, label)]
        vectors = [f"v({node(self.roles['q'], 0)})", f"v({node(self.roles['qn'], 0)})"]
        time, found, cpu = run(self.cell, label, self.corner, self.models, self.netlist, self.folder, "trial",
                               self.kit, instances, trial.stop, vectors)
        self.cpu += cpu
        return trial_outcome(time, found[vectors[0]], found[vectors[1]], trial, self.corner["vdd"]), trial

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
            outcome, _ = self.outcome(kind, value / 1000, constrained, related)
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


def leakage_run(cell, network, corner, models, netlist, folder, kit):
    """Leakage of every input vector and stored state in pW, and the CPU seconds."""
    ports = ngspice.subckt_ports(netlist, cell)
    vectors = leakage_vectors(network, ports, netlist_nets(netlist, cell))
    text, prints = leakage.deck(cell, corner, models, netlist, vectors)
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
        if name.startswith("width"):
            found = width_table(bench, name)
        else:
            found = constraint_table(bench, name)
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
