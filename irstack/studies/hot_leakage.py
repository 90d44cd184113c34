# ----------------------------------------------------------------------------
# hot_leakage.py
# Hot leakage by mechanism and the generator's levers
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from irstack.characterise import arcs, leakage, measure, ngspice, timing
from irstack.characterise.balance import BenchError, load_corner
from irstack.layout import template
from irstack.studies.leakage import HOT

CELLS   = ("hv_inv_1", "hv_nand2_1")
TYP     = "typ_3p30V_25C"
WORKERS = 2

# ----------------------------------------------------------------------------
# Study values
# ----------------------------------------------------------------------------

LENGTHS        = (0.60, 0.80)      # um, gate length of the off devices
LENGTH_RANGE   = (0.45, 2.00)      # um, what the length editor accepts
DELAY_POINT    = (1, 1)            # slew 0.1 ns, load 5 fF
MECHANISM_SUM  = 0.03              # mechanisms against the sources, relative
SECOND_BENCH   = 0.01              # study against the leakage bench, relative
GATE_PITCH     = 2                 # x tracks between gate columns, as placed today

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUPPLIES = ("VDD", "VSS")
QUANTITIES = ("ids", "ijd", "ijdbot", "ijdgat", "ijdsti", "ijs", "ijsbot", "ijsgat", "ijssti",
              "igidl", "igisl", "iavl", "igs", "igd", "igb", "igcs", "igcd", "sdint", "ctype")
MECHANISMS = ("channel", "junction", "gidl", "avalanche", "gate")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class StudyError(RuntimeError):
    """A netlist, run or figure that cannot give a study result."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


@dataclass
class Device:
    name: str
    nodes: list              # drain, gate, source, bulk
    model: str
    params: dict             # SI values, in written order

    @property
    def nmos(self):
        return self.model == "sg13_hv_nmos"


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list
    capacitors: list         # lines as read
    head: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise StudyError(f"{self.cell} has no device {name}")

    def nets(self):
        return {node for device in self.devices for node in device.nodes} | set(self.ports)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise StudyError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise StudyError(f"{text!r} is not finite")
    return value


def read_netlist(path, cell):
    """The devices, capacitors and ports of one flat .subckt."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the netlist {path}: {error}") from None
    head, ports, devices, capacitors = [], None, [], []
    inside, ended = False, False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            if ports is None:
                head.append(line.rstrip())
            continue
        where = f"{path}: {line.strip()!r}"
        key = words[0].lower()
        if key == ".subckt":
            if ports is not None or len(words) < 3 or words[1] != cell:
                raise StudyError(f"{where} is not the one .subckt of {cell}")
            if any("=" in word for word in words):
                raise StudyError(f"{where} has parameters on the .subckt line")
            ports, inside = words[2:], True
        elif key == ".ends":
            if not inside:
                raise StudyError(f"{where} ends no .subckt")
            inside, ended = False, True
        elif inside and key.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = [word for word in words[1:] if "=" in word]
            if len(nodes) != 5 or nodes[4] not in MODELS or words[1:6] != nodes:
                raise StudyError(f"{where} is not an HV MOS device")
            params = {}
            for word in values:
                name, _, value = word.partition("=")
                if not name or name.lower() in params:
                    raise StudyError(f"{where} has a bad parameter {word!r}")
                params[name.lower()] = spice_number(value)
            missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in params]
            if missing:
                raise StudyError(f"{where} gives no {missing[0]}")
            devices.append(Device(words[0], nodes[:4], nodes[4], params))
        elif inside and key.startswith("c"):
            if len(words) != 4:
                raise StudyError(f"{where} is not a two-node capacitor")
            spice_number(words[3])
            capacitors.append(line.strip())
        else:
            raise StudyError(f"{where} is not a line this study reads")
    if ports is None or not ended:
        raise StudyError(f"{path} holds no whole .subckt {cell}")
    if not devices:
        raise StudyError(f"{path} has no devices in {cell}")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise StudyError(f"{path} names a device twice")
    return Netlist(cell, ports, devices, capacitors, head)


def parameter_text(name, value):
    if name in ("w", "l", "pd", "ps"):
        return f"{name}={value * 1e6:.6g}u"
    if name in ("ad", "as"):
        return f"{name}={value * 1e12:.6g}p"
    return f"{name}={value:.6g}"


def netlist_text(netlist, note):
    lines = [*netlist.head, f"* {note}", f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        values = " ".join(parameter_text(name, value) for name, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {values}")
    lines += netlist.capacitors
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Editors
# ----------------------------------------------------------------------------


def kit_rules():
    """Diffusion lengths the kit's rules allow, in um."""
    rules = template.load_rules()
    return {
        "row_end":    rules["Cnt_f"] + rules["Cnt_a"] + rules["Cnt_c"],
        "contacted":  2 * rules["Cnt_f"] + rules["Cnt_a"],
        "bare":       rules["Gat_b"],
        "activ_half": rules["Act_b"] / 2,
    }


def copied(netlist):
    return replace(netlist, devices=[replace(device, nodes=list(device.nodes), params=dict(device.params))
                                     for device in netlist.devices],
                   capacitors=list(netlist.capacitors), ports=list(netlist.ports))


def lengthen(netlist, names, length):
    """A copy with the named devices at gate length `length` (um)."""
    low, high = LENGTH_RANGE
    if not low - 1e-9 <= length <= high + 1e-9:
        raise StudyError(f"gate length {length} um is outside {low} to {high} um")
    result = copied(netlist)
    for name in names:
        result.device(name).params["l"] = length * 1e-6
    return result


def stack(netlist, names):
    """A copy with each named device split into two in series of its width.

    The new net between them is an uncontacted diffusion at today's gate
    pitch, split between the two devices as the extractor splits the
    stack node of hv_nand2_1.
    """
    result = copied(netlist)
    taken = {net.lower() for net in result.nets()} | {device.name.lower() for device in result.devices}
    pitch = GATE_PITCH * template.TRACK_X / 1000
    for name in names:
        upper = result.device(name)
        middle, lower_name = f"{name.lower()}_mid", f"{name}_2"
        if middle in taken or lower_name.lower() in taken:
            raise StudyError(f"{netlist.cell} already has {middle} or {lower_name}")
        width, length = upper.params["w"] * 1e6, upper.params["l"] * 1e6
        gap = (pitch - length) / 2
        if gap <= 0:
            raise StudyError(f"{name}: gate length {length:g} um leaves no diffusion at the {pitch:g} um pitch")
        area, perimeter = width * gap * 1e-12, (2 * gap + width) * 1e-6
        lower = replace(upper, name=lower_name, nodes=[middle, upper.nodes[1], upper.nodes[2], upper.nodes[3]],
                        params=dict(upper.params))
        upper.nodes[2] = middle
        upper.params.update({"as": area, "ps": perimeter})
        lower.params.update({"ad": area, "pd": perimeter})
        result.devices.insert(result.devices.index(upper) + 1, lower)
        taken |= {middle, lower_name.lower()}
    return result


def diffusion_kind(netlist, device, net):
    """row_end, contacted or bare, from the diffusions of the same row on the net."""
    sharing = [other for other in netlist.devices if other.model == device.model
               for terminal in (other.nodes[0], other.nodes[2]) if terminal == net]
    if len(sharing) == 1:
        return "row_end"
    if len(sharing) == 2 and sharing[0] is not sharing[1]:
        return "contacted" if net in netlist.ports else "bare"
    raise StudyError(f"{netlist.cell}: {device.name} shares {net} with {len(sharing) - 1} diffusions, "
                     "which the junction editor does not model")


def least_length(kind, rules):
    """Diffusion length (um) that one device may keep of a diffusion of this kind."""
    return rules["row_end"] if kind == "row_end" else rules[kind] / 2


def shrink_junctions(netlist, targets, rules, length=None):
    """A copy with the diffusion of each (device, net) cut to the rules' least length.

    length (um) asks for another cut, which must not pass the rules. A
    diffusion already shorter is kept.
    """
    result = copied(netlist)
    applied = []
    for name, net in targets:
        device = result.device(name)
        if device.nodes[0] == device.nodes[2]:
            raise StudyError(f"{name} has its drain and source on one net")
        if net not in (device.nodes[0], device.nodes[2]):
            raise StudyError(f"{name} has no diffusion on {net}")
        kind = diffusion_kind(result, device, net)
        least = least_length(kind, rules)
        cut = least if length is None else length
        if cut < least - 1e-9:
            raise StudyError(f"{name}: {cut:g} um on {net} is below the {least:g} um that the contact rules allow")
        width = device.params["w"] * 1e6
        area = width * cut * 1e-12
        perimeter = (2 * (width + cut) if kind == "row_end" else 2 * cut + width) * 1e-6
        side = ("ad", "pd") if device.nodes[0] == net else ("as", "ps")
        device.params[side[0]] = min(device.params[side[0]], area)
        device.params[side[1]] = min(device.params[side[1]], perimeter)
        applied.append({"device": name, "net": net, "kind": kind, "length": cut,
                        "area": device.params[side[0]] * 1e12, "perimeter": device.params[side[1]] * 1e6})
    return result, applied


# ----------------------------------------------------------------------------
# Area estimate
# ----------------------------------------------------------------------------


def columns(netlist):
    """Gate length (um) of each gate column: one a gate net and device of either row."""
    found = []
    for gate in dict.fromkeys(device.nodes[1] for device in netlist.devices):
        held = [device for device in netlist.devices if device.nodes[1] == gate]
        count = max(sum(device.nmos for device in held), sum(not device.nmos for device in held))
        found += [max(device.params["l"] * 1e6 for device in held)] * count
    return found


def estimate_width(lengths, rules, on_tracks=True):
    """Cell width (um) with row-end contacts at both ends, on whole sites.

    Neighbouring columns keep today's two-track pitch until a contacted
    diffusion between them no longer fits. With on_tracks, gates stay
    centred on x tracks as the template places them, so every step is a
    whole track.
    """
    track = template.TRACK_X / 1000
    if not lengths:
        raise StudyError("a cell without gate columns")

    def up(value, offset=0.0):
        return offset + track * math.ceil((value - offset) / track - 1e-9) if on_tracks else value

    def margin(length):
        return length / 2 + rules["row_end"] + rules["activ_half"]

    x = up(margin(lengths[0]), track / 2)
    for before, after in zip(lengths, lengths[1:]):
        x += max(GATE_PITCH * track, up(before / 2 + after / 2 + rules["contacted"]))
    return track * math.ceil((x + margin(lengths[-1])) / track - 1e-9)


def area(netlist, rules, on_tracks=True):
    width = estimate_width(columns(netlist), rules, on_tracks)
    return {"width": width, "area": width * template.HEIGHT / 1000}


def drawn_width(lef):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {lef}: {error}") from None
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise StudyError(f"{lef} gives no SIZE")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------


def probe(instance, device, quantity):
    return f"@n.{instance}.{device.name.lower()}.n{device.model}[{quantity}]"


def op_deck(netlist, network, corner, models, path, variant):
    """Deck, printed names and their meaning for every input vector of one netlist."""
    vectors = leakage.instances(network, netlist.ports)
    lets, meaning = [], {}
    for k, vector in enumerate(vectors):
        port_nodes = dict(zip(netlist.ports, vector["nodes"]))
        vector["net_nodes"] = {}
        for net in sorted(netlist.nets()):
            node = port_nodes.get(net, f"x{k}.{net.lower()}")
            vector["net_nodes"][net] = node
            if node == "0":
                continue
            key = f"v{k}_{len(lets)}"
            lets.append((key, f"v({node})"))
            meaning[key] = (k, "voltage", net)
        for device in netlist.devices:
            for quantity in QUANTITIES:
                key = f"q{k}_{len(lets)}"
                lets.append((key, probe(f"x{k}", device, quantity)))
                meaning[key] = (k, quantity, device.name)
    prints = [key for key, _ in lets]
    for vector in vectors:
        prints += [f"i({source})" for source, _, _ in vector["sources"]]
        prints += [f"v({node})" for node, _ in vector["nodeset"]]
    text = ngspice.render("hot_leakage_op.sp.j2", cell=netlist.cell, corner=corner, model_dir=str(models),
                          netlist=str(Path(path).resolve()), vectors=vectors, lets=lets, prints=prints,
                          variant=variant)
    return text, prints, vectors, meaning


def device_mechanisms(device, figures, volts):
    """Power (W) each mechanism of one device dissipates, and its junction split.

    Each mechanism is a current between two terminals, so its power is that
    current times their voltage difference. PSP gives a PMOS's currents with
    the sign of an NMOS (ctype -1) and its drain and source as it uses them
    (sdint -1 where it exchanged them).
    """
    drain, gate, source, bulk = (volts[node] for node in device.nodes)
    if figures["sdint"] < 0:
        drain, source = source, drain
    sign = figures["ctype"]
    if sign not in (1.0, -1.0):
        raise StudyError(f"{device.name} gives ctype {sign}")
    flows = {
        "channel":   [(drain, source, "ids")],
        "junction":  [(bulk, drain, "ijd"), (bulk, source, "ijs")],
        "gidl":      [(drain, bulk, "igidl"), (source, bulk, "igisl")],
        "avalanche": [(drain, bulk, "iavl")],
        "gate":      [(gate, source, "igs"), (gate, drain, "igd"), (gate, bulk, "igb"), (gate, source, "igcs"),
                      (gate, drain, "igcd")],
    }
    power = {name: sum(sign * figures[quantity] * (high - low) for high, low, quantity in parts)
             for name, parts in flows.items()}
    split = {part: sign * (figures[f"ijd{part}"] * (bulk - drain) + figures[f"ijs{part}"] * (bulk - source))
             for part in ("bot", "sti", "gat")}
    return power, split


def conducting(device, levels):
    gate = device.nodes[1]
    if gate not in levels:
        raise StudyError(f"{device.name} has its gate on {gate}, which the network does not drive")
    return levels[gate] == device.nmos


def operating_point(netlist, network, corner, models, folder, kit, variant=""):
    """Leakage (pW) of every input vector, and each device's mechanisms in each."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{netlist.cell}.spice"
    path.write_text(netlist_text(netlist, f"{variant or 'as extracted'}, written by irstack.studies.hot_leakage"))
    text, prints, vectors, meaning = op_deck(netlist, network, corner, models, path, variant)
    try:
        stdout, _ = ngspice.run(text, folder, "op", kit)
        values = ngspice.read_prints(stdout, prints)
        powers = leakage.powers(values, vectors, corner["vdd"])
    except ngspice.RunError as error:
        raise StudyError(f"{netlist.cell} {variant or 'as extracted'} at {corner['name']}: {error}") from None

    held = [{"volts": {"0": 0.0}, "figures": {}} for _ in vectors]
    for key, (k, kind, subject) in meaning.items():
        value = values[key.lower()]
        if kind == "voltage":
            held[k]["volts"][subject] = value
        else:
            held[k]["figures"].setdefault(subject, {})[kind] = value

    results = []
    for k, (vector, power) in enumerate(zip(vectors, powers)):
        volts = {net: 0.0 if vector["net_nodes"][net] == "0" else held[k]["volts"][net] for net in netlist.nets()}
        supply = -corner["vdd"] * values[f"i(vvdd{k})"]
        devices = {}
        for device in netlist.devices:
            mechanisms, split = device_mechanisms(device, held[k]["figures"][device.name], volts)
            devices[device.name] = {
                "model": device.model,
                "on": conducting(device, vector["settled"]),
                "power": {name: value * 1e12 for name, value in mechanisms.items()},
                "junction_split": {name: value * 1e12 for name, value in split.items()},
                "sdint": held[k]["figures"][device.name]["sdint"],
            }
        total = sum(sum(item["power"].values()) for item in devices.values())
        results.append({"when": vector["when"], "power": power["power"], "supply": supply * 1e12,
                        "mechanisms": total, "volts": volts, "devices": devices})
        for figure in (power["power"], total, supply):
            if not math.isfinite(figure):
                raise StudyError(f"{netlist.cell} at {vector['when']}: a figure is not finite")
    return results


def worst(results):
    """The vector of greatest leakage power."""
    if not results:
        raise StudyError("no input vector")
    for result in results:
        if not math.isfinite(result["power"]):
            raise StudyError(f"the leakage at {result['when']} is not finite")
    return max(results, key=lambda result: result["power"])


def checked(result, cell):
    """The worst vector's sum of mechanisms against the sources' power."""
    difference = result["mechanisms"] / result["power"] - 1
    if not abs(difference) <= MECHANISM_SUM:
        raise StudyError(f"{cell} at {result['when']}: the mechanisms give {result['mechanisms']:.4g} pW, "
                         f"the sources {result['power']:.4g} pW")
    return difference


def dominant(result):
    """Device and mechanism of the greatest share."""
    found = max(((name, mechanism, value) for name, device in result["devices"].items()
                 for mechanism, value in device["power"].items()), key=lambda item: item[2])
    return {"device": found[0], "mechanism": found[1], "share": found[2] / result["power"]}


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------


def edge_delay(cell, state, corner, models, netlist, folder, kit, network, input_rising):
    """Output edge and delay (ns) of one input edge at the study's grid point."""
    ports = ngspice.subckt_ports(netlist, cell)
    grid = [point for point in timing.points(state, ports, network["inputs"], network["outputs"], 1, input_rising)
            if point["grid"] == DELAY_POINT]
    text, vectors = timing.deck(cell, state, corner, models, netlist, "delay.txt", grid, input_rising)
    ngspice.run(text, folder, "delay", kit)
    time, waves = ngspice.read_table(Path(folder) / "delay.txt", vectors)
    (edge, figures), = timing.measure_point(time, waves, grid[0], corner["vdd"], state.sense, input_rising).items()
    if not math.isfinite(figures["delay"]):
        raise StudyError(f"{cell} {state.pin} {edge}: the delay is not finite")
    return edge, figures["delay"]


def delay_jobs(netlist_path, network, corner, models, folder, kit):
    """One job per arc and input edge; each returns (pin, output edge, delay in ns)."""
    output = network["outputs"][0]
    jobs = []
    for pin in network["inputs"]:
        states = arcs.side_states(network, pin, output)
        if not states:
            raise StudyError(f"{network['cell']}: {pin} does not control {output}")
        for input_rising, edge in timing.EDGES:
            place = Path(folder) / f"{pin}_{edge}"

            def job(state=states[0], input_rising=input_rising, place=place, pin=pin):
                try:
                    found = edge_delay(network["cell"], state, corner, models, netlist_path, place, kit, network,
                                       input_rising)
                except (ngspice.RunError, measure.MeasureError, arcs.ArcError) as error:
                    raise StudyError(f"{network['cell']} {pin} at {corner['name']}: {error}") from None
                return (pin, *found)

            jobs.append(job)
    return jobs


def delays(found):
    table = {}
    for pin, edge, value in found:
        table.setdefault(pin, {})[edge] = value
    return table


def delay_change(base, variant):
    """Greatest change (ps) over the cell's arcs of each output edge."""
    change = {}
    for pin, edges in base.items():
        for edge, value in edges.items():
            step = (variant[pin][edge] - value) * 1e3
            change[edge] = step if edge not in change else max(change[edge], step)
    return change


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------


def load_network(build, cell):
    path = Path(build) / "network" / f"{cell}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def reverse_net(device, volts):
    """The diffusion net of a device whose junction to the bulk has the greater bias."""
    drain, _, source, bulk = device.nodes
    return max((drain, source), key=lambda net: abs(volts[net] - volts[bulk]))


def variants(netlist, result, rules):
    """Edited copies of the netlist for the levers, by name, with their description."""
    off = [name for name, device in result["devices"].items() if not device["on"]]
    if not off:
        raise StudyError(f"{netlist.cell} has no off device at {result['when']}")
    found = {}
    for length in LENGTHS:
        found[f"L = {length:.2f} um"] = (lengthen(netlist, off, length),
                                         {"lever": "length", "devices": off, "length": length})
    found["stack of two"] = (stack(netlist, off), {"lever": "stack", "devices": off})
    targets = [(name, reverse_net(netlist.device(name), result["volts"])) for name in off]
    shrunk, applied = shrink_junctions(netlist, targets, rules)
    found["least junctions"] = (shrunk, {"lever": "junction", "devices": off, "junctions": applied})
    return found


def run_jobs(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def study_cell(cell, build, extracted, runs, kit, models, typ, rules, workers):
    netlist_path = Path(extracted) / f"{cell}.spice"
    if not netlist_path.is_file():
        raise StudyError(f"{netlist_path} is missing")
    netlist = read_netlist(netlist_path, cell)
    network = load_network(build, cell)
    folder = Path(runs) / cell

    results = operating_point(netlist, network, HOT, models, folder / "op", kit)
    chosen = worst(results)
    difference = checked(chosen, cell)

    drawn = drawn_width(Path(build) / "lef" / f"{cell}.lef")
    base_area = area(netlist, rules)
    if not math.isclose(base_area["width"], drawn, abs_tol=1e-6):
        raise StudyError(f"{cell}: the width estimate {base_area['width']:g} um misses the drawn {drawn:g} um")

    edited = variants(netlist, chosen, rules)
    names = ["today", *edited]
    netlists = {"today": netlist, **{name: item[0] for name, item in edited.items()}}
    places = {name: folder / f"lever_{index}" for index, name in enumerate(names)}

    jobs, keys = [], []
    for name in names[1:]:
        jobs.append(lambda name=name: operating_point(netlists[name], network, HOT, models, places[name] / "op",
                                                      kit, name))
        keys.append(("op", name))
    for name in names:
        places[name].mkdir(parents=True, exist_ok=True)
        path = places[name] / f"{cell}.spice"
        path.write_text(netlist_text(netlists[name], f"{name}, written by irstack.studies.hot_leakage"))
        for job in delay_jobs(path, network, typ, models, places[name] / "delay", kit):
            jobs.append(job)
            keys.append(("delay", name))
    found = run_jobs(jobs, workers)

    ops, timed = {"today": results}, {name: [] for name in names}
    for (kind, name), value in zip(keys, found):
        if kind == "op":
            ops[name] = value
        else:
            timed[name].append(value)
    base_delay = delays(timed["today"])

    levers = []
    for name in names:
        vector = next(item for item in ops[name] if item["when"] == chosen["when"])
        size = area(netlists[name], rules)
        now = worst(ops[name])
        levers.append({
            "name": name,
            "detail": edited[name][1] if name in edited else {"lever": "none"},
            "leakage": vector["power"],
            "ratio": vector["power"] / chosen["power"],
            "worst_now": now["when"],
            "worst_now_leakage": now["power"],
            "delay": delays(timed[name]),
            "delay_change": delay_change(base_delay, delays(timed[name])),
            "width": size["width"],
            "area": size["area"],
            "area_change": size["area"] - base_area["area"],
            "area_percent": 100 * (size["area"] / base_area["area"] - 1),
            "width_off_tracks": area(netlists[name], rules, on_tracks=False)["width"],
        })
    return {
        "vectors": [{"when": item["when"], "power": item["power"]} for item in results],
        "worst": {key: chosen[key] for key in ("when", "power", "supply", "mechanisms", "devices", "volts")},
        "mechanism_difference": difference,
        "dominant": dominant(chosen),
        "levers": levers,
    }


def compare_benches(bench, when, supply):
    """The leakage bench's worst vector (pW) against the study's VDD times supply current (pW)."""
    greatest = leakage.greatest(bench)
    powers = sorted(item["power"] for item in bench)
    difference = greatest["power"] / supply - 1 if supply > 0 else math.inf
    if greatest["when"] != when or not abs(difference) <= SECOND_BENCH:
        raise StudyError(f"the leakage bench gives {greatest['power']:.4g} pW at {greatest['when']}, "
                         f"the study {supply:.4g} pW at {when}")
    return {"bench": greatest["power"], "bench_when": greatest["when"], "study": supply, "study_when": when,
            "difference": difference, "vector_ratio": powers[-1] / powers[0], "tolerance": SECOND_BENCH}


def second_bench(build, extracted, runs, kit, models, worst_vector, cell="hv_inv_1"):
    """hv_inv_1's worst vector from the characteriser's leakage bench against the study's supply current."""
    netlist = Path(extracted) / f"{cell}.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing")
    network = load_network(build, cell)
    try:
        bench, _ = leakage.characterise(cell, HOT, models, netlist, Path(runs) / cell / "bench", kit, network)
    except ngspice.CharacteriseError as error:
        raise StudyError(str(error)) from None
    try:
        return compare_benches(bench, worst_vector["when"], worst_vector["supply"])
    except StudyError as error:
        raise StudyError(f"{cell}: {error}") from None


def run(build="build", extracted="build/extracted", out="build/studies/leakage", workers=WORKERS):
    kit = ngspice.kit_dir()
    models = ngspice.model_file(kit).parent
    try:
        typ = load_corner(TYP)
    except BenchError as error:
        raise StudyError(str(error)) from None
    rules = kit_rules()
    runs = Path(out) / "runs"
    cells = {cell: study_cell(cell, build, extracted, runs, kit, models, typ, rules, workers) for cell in CELLS}
    return {
        "generated": "Generated by irstack.studies.hot_leakage, do not edit.",
        "corner": HOT,
        "delay_corner": typ,
        "delay_point": {"slew": timing.SLEWS[DELAY_POINT[0]], "load": timing.LOADS[DELAY_POINT[1]]},
        "rules": rules,
        "cells": cells,
        "second_bench": second_bench(build, extracted, runs, kit, models, cells["hv_inv_1"]["worst"]),
    }


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------


def list_table(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head, *rows]:
        lines += ["   * - " + row[0]] + [f"     - {item}".rstrip() for item in row[1:]]
    return "\n".join(lines) + "\n"


def mechanism_table(results):
    """Each device's share of the worst vector, as its power over VDD in pA."""
    vdd = results["corner"]["vdd"]
    head = ["cell", "vector", "device", "state", *[f"{name} (pA)" for name in MECHANISMS], "total (pA)"]
    rows = []
    for cell, figures in results["cells"].items():
        worst_vector = figures["worst"]
        for name, device in worst_vector["devices"].items():
            currents = [device["power"][mechanism] / vdd for mechanism in MECHANISMS]
            state = ("on " if device["on"] else "off ") + ("NMOS" if device["model"] == "sg13_hv_nmos" else "PMOS")
            rows.append([cell, worst_vector["when"], name, state, *[f"{value:.3f}" for value in currents],
                         f"{sum(currents):.3f}"])
        sums = [sum(device["power"][mechanism] for device in worst_vector["devices"].values()) / vdd
                for mechanism in MECHANISMS]
        rows.append([cell, worst_vector["when"], "all", "", *[f"{value:.3f}" for value in sums],
                     f"{worst_vector['mechanisms'] / vdd:.3f} (sources {worst_vector['power'] / vdd:.3f})"])
    return list_table(head, rows)


def lever_table(results):
    head = ["cell", "lever", "leakage (pW)", "against today", "worst vector after (pW)", "rise delay (ps)",
            "fall delay (ps)", "area (um2)", "area (%)"]
    rows = []
    for cell, figures in results["cells"].items():
        for lever in figures["levers"]:
            change = lever["delay_change"]
            rows.append([cell, lever["name"], f"{lever['leakage']:.1f}", f"{lever['ratio']:.3f}",
                         f"{lever['worst_now']} {lever['worst_now_leakage']:.1f}", f"{change['rise']:+.1f}", f"{change['fall']:+.1f}", f"{lever['area_change']:+.2f}",
                         f"{lever['area_percent']:+.0f}"])
    return list_table(head, rows)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hot leakage by mechanism, and the levers against it")
    parser.add_argument("--build", default="build")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/studies/leakage")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    try:
        results = run(arguments.build, arguments.extracted, arguments.out, arguments.jobs)
    except (StudyError, ngspice.RunError) as error:
        print(f"hot_leakage: error: {error}", file=sys.stderr)
        return 1
    path = Path(arguments.out) / "hot.json"
    path.write_text(json.dumps(results, indent=1) + "\n")
    print(f"{mechanism_table(results)}\n{lever_table(results)}")
    print(f"hot_leakage: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
