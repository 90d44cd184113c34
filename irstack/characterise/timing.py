# ----------------------------------------------------------------------------
# timing.py
# Delay, slew, energy and pin capacitance tables of one arc
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy

from irstack.characterise import measure, ngspice

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

SLEWS = (0.03, 0.1, 0.3, 0.8, 2.0)            # ns, 20 % to 80 %
LOADS = (0.001, 0.005, 0.015, 0.04, 0.1)      # pF at drive 1
CAPACITANCE_POINT = (2, 2)                    # slew and load index of the pin charge

FIRST     = 0.5              # ns, start of the input edge
LIMIT     = 30.0             # ns after the slowest ramp that a run may last
STEP      = 1                # ps
MAX_STEP  = 10               # ps
QUIET     = 0.1              # ns before an edge where the supply current is leakage
STOP_BAND = 0.5              # share of measure.SETTLE at which a run stops

EDGES = ((True, "rise"), (False, "fall"))     # input edges, one run a slew each


def loads(drive):
    return tuple(round(load * drive, 6) for load in LOADS)


def ramp(slew):
    """Whole-swing time of a straight ramp with this 20 % to 80 % slew."""
    return slew / (measure.SLEW_HIGH - measure.SLEW_LOW)


def timeline(slews=None):
    """Start of the input edge, end of the slowest ramp and the latest end of a run, in ns.

    They are rounded to 1 ps as the deck writes them, so the measures start
    where the ramps do. slews defaults to the whole grid's.
    """
    ramped = round(FIRST + ramp(max(SLEWS if slews is None else slews)), 3)
    return FIRST, ramped, round(ramped + LIMIT, 3)


def slews_of(grid):
    return [SLEWS[point["grid"][0]] for point in grid]


def rows(grid):
    """The grid points of each slew, slew by slew."""
    found = {}
    for point in grid:
        found.setdefault(point["grid"][0], []).append(point)
    return [found[i] for i in sorted(found)]


def number(value):
    return f"{value:.6g}"


def settled_level(rising, vdd):
    """Output level past which a run may stop: closer to the rail than the settling band."""
    band = STOP_BAND * measure.SETTLE * vdd
    return vdd - band if rising else band


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def points(state, ports, inputs, outputs, drive, input_rising):
    """Sources, instance nodes and load of each grid point, slew by slew.

    Each run holds one input edge at one slew and starts from the DC
    operating point before it.
    """
    first, _, _ = timeline()
    sides = dict(state.sides)
    low, high = ("0", "{vdd}") if input_rising else ("{vdd}", "0")
    result = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads(drive)):
            k = i * len(SLEWS) + j
            nodes, sources = [], []
            for port in ports:
                if port == state.pin:
                    nodes.append(f"in{k}")
                elif port == state.output:
                    nodes.append(f"out{k}")
                elif port in sides:
                    nodes.append(f"side_{port.lower()}{k}")
                    sources.append((f"vside_{port.lower()}{k}", nodes[-1], sides[port]))
                elif port in outputs:
                    nodes.append(f"open_{port.lower()}{k}")
                elif port == "VDD":
                    nodes.append(f"vdd{k}")
                elif port == "VSS":
                    nodes.append("0")
                else:
                    raise ngspice.RunError(f"port {port} of the netlist is not a port of the network")
            pwl = " ".join(f"{number(t)}n {level}" for t, level in (
                (0, low), (first, low), (first + ramp(slew), high)))
            result.append({"index": k, "slew": number(slew), "load": number(load), "grid": (i, j),
                           "pwl": pwl, "nodes": nodes, "sides": sources})
    covered = {pin for pin in ports}
    missing = [pin for pin in [*inputs, *outputs, "VDD", "VSS"] if pin not in covered]
    if missing:
        raise ngspice.RunError(f"the netlist has no port {missing[0]}")
    return result


def stop_condition(grid, output_rising, vdd):
    """ngspice breakpoint that ends the run once every output is past its settling band."""
    _, ramped, _ = timeline(slews_of(grid))
    level = settled_level(output_rising, vdd)
    relation = ">" if output_rising else "<"
    parts = [f"time > {ramped:.9g}e-9"] + [f"v(out{point['index']}) {relation} {level:.9g}" for point in grid]
    return "stop when " + " when ".join(parts)


def deck(cell, state, corner, models, netlist, data, grid, input_rising):
    _, _, stop = timeline(slews_of(grid))
    output_rising = input_rising == (state.sense == "positive_unate")
    vectors = []
    for point in grid:
        k = point["index"]
        vectors += [f"v(in{k})", f"v(out{k})", f"i(vdd{k})", f"i(vin{k})"]
    text = ngspice.render(
        "timing.sp.j2",
        cell=cell,
        pin=state.pin,
        output=state.output,
        when=state.when,
        edge="rising" if input_rising else "falling",
        corner=corner,
        model_dir=str(models),
        netlist=str(Path(netlist).resolve()),
        points=grid,
        step=STEP,
        max_step=MAX_STEP,
        stop=number(stop),
        stop_when=stop_condition(grid, output_rising, corner["vdd"]),
        data=data,
        vectors=vectors,
    )
    return text, vectors


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------


def empty():
    return [[None] * len(LOADS) for _ in SLEWS]


def measure_point(time, waves, point, vdd, sense, input_rising):
    """The output edge of one grid point, keyed by the output's edge."""
    start = FIRST * 1e-9
    k = point["index"]
    vin, vout = waves[f"v(in{k})"], waves[f"v(out{k})"]
    supply, driver = waves[f"i(vdd{k})"], waves[f"i(vin{k})"]
    load = float(point["load"]) * 1e-12
    output_rising = input_rising == (sense == "positive_unate")

    figures = measure.edge(time, vin, vout, vdd, input_rising, output_rising, start, time[-1])
    window = figures["settled"] - start
    quiescent = -vdd * float(numpy.interp(start - QUIET * 1e-9, time, supply))
    drawn = measure.supply_energy(time, vdd, supply, start, figures["settled"])
    energy = measure.internal_energy(drawn, quiescent, window, load, vdd, output_rising)
    charge = measure.integral(time, driver, start, figures["settled"])
    edge = "rise" if output_rising else "fall"
    return {edge: {
        "delay": figures["delay"] * 1e9,
        "transition": figures["slew"] * 1e9,
        "energy": energy * 1e12,
        "capacitance": abs(charge) / vdd * 1e12,
        "input": "rise" if input_rising else "fall",
    }}


def tables(runs, grid, vdd, sense):
    """Liberty tables of one side state: delays and slews in ns, energy in pJ.

    runs maps each input edge (True for rising) to the time and waves of the
    run that holds each grid point, by the point's index.
    """
    found = {name: empty() for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                        "rise_power", "fall_power")}
    capacitance = {}
    for input_rising, held in runs.items():
        for point in grid:
            i, j = point["grid"]
            time, waves = held[point["index"]]
            try:
                edges = measure_point(time, waves, point, vdd, sense, input_rising)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"input {'rising' if input_rising else 'falling'}, "
                                           f"slew {point['slew']} ns, load {point['load']} pF: {error}") from None
            for edge, figures in edges.items():
                found[f"cell_{edge}"][i][j] = figures["delay"]
                found[f"{edge}_transition"][i][j] = figures["transition"]
                found[f"{edge}_power"][i][j] = figures["energy"]
                if (i, j) == CAPACITANCE_POINT:
                    capacitance[f"{figures['input']}_capacitance"] = figures["capacitance"]
    return found, capacitance


def characterise(cell, state, corner, models, netlist, folder, kit, drive, network):
    """Tables and pin capacitance of one side state at one corner, and the CPU seconds."""
    arc = f"{state.pin} to {state.output}" + (f" when {state.when}" if state.when else "")
    name = f"{state.pin}_{state.output}" + (f"_{state.when.replace('&', '_').replace('!', 'n')}" if state.when else "")
    try:
        ports = ngspice.subckt_ports(netlist, cell)
        # One run a slew, so that a run of fast ramps ends once its own
        # outputs settle instead of lasting as long as the slowest ramp's.
        runs, cpu, grid = {}, 0.0, None
        for input_rising, edge in EDGES:
            grid = points(state, ports, network["inputs"], network["outputs"], drive, input_rising)
            runs[input_rising] = {}
            for row in rows(grid):
                run = f"{name}_{edge}_{row[0]['grid'][0]}"
                text, vectors = deck(cell, state, corner, models, netlist, f"{run}.txt", row, input_rising)
                _, seconds = ngspice.run(text, folder, run, kit)
                cpu += seconds
                held = ngspice.read_table(Path(folder) / f"{run}.txt", vectors)
                runs[input_rising].update({point["index"]: held for point in row})
        found, capacitance = tables(runs, grid, corner["vdd"], state.sense)
        return found, capacitance, cpu
    except (ngspice.RunError, measure.MeasureError) as error:
        raise ngspice.CharacteriseError(cell, arc, corner["name"], str(error)) from None
