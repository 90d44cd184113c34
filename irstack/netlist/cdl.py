# ----------------------------------------------------------------------------
# cdl.py
# Plain-Python netlist writer, the fallback to hdl21
# ----------------------------------------------------------------------------
#
# The subcircuit text is that of hdl21's SpiceNetlister (vlsirtools 7.0.0),
# trailing spaces included, so the rebuilt check does not depend on which
# writer ran. The header above it is irstack's own, and irstack.netlist.hdl
# writes it in place of the one from vlsirtools.

import json
import os
import re
import sys

DOMAIN    = "irstack.netlist"
MODELS    = ("sg13_hv_nmos", "sg13_hv_pmos")
KINDS     = ("logic", "tie", "tap", "fill")
OPS       = ("&", "|")
SUPPLIES  = ["VDD", "VSS"]
TERMINALS = ("d", "g", "s", "b")
PASS_NETS = ("pass", "on", "off")
RULE      = "* " + "-" * 76
FLOP_PINS = {"clock": "inputs", "data": "inputs", "clear": "inputs", "q": "outputs", "qn": "outputs"}

NAME    = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
MICRONS = re.compile(r"(0|[1-9][0-9]*)(\.[0-9]{0,2}[1-9])?\Z")


class NetworkError(ValueError):
    """A network JSON file that cannot be read, with the file named."""


# ----------------------------------------------------------------------------
# Network JSON
# ----------------------------------------------------------------------------


def load_network(path):
    """The network of one cell, checked for every field that a writer reads."""
    if not os.path.isfile(path):
        raise NetworkError(f"{path}: network file not found")
    try:
        with open(path) as handle:
            network = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise NetworkError(f"{path}: not a network JSON file ({error})") from None
    faults = network_faults(network)
    if faults:
        raise NetworkError(f"{path}: " + "; ".join(faults))
    return network


def network_faults(network):
    """What is wrong with a network, as text; empty when it can be written."""
    if not isinstance(network, dict):
        return ["the top level is not an object"]
    missing = [key for key in ("cell", "kind", "ports") if key not in network]
    if missing:
        return [f"no '{key}' field" for key in missing]

    faults = []
    cell, kind, ports = network["cell"], network["kind"], network["ports"]
    if not _is_name(cell):
        faults.append(f"cell name {cell!r} is not an identifier")
    if kind not in KINDS:
        faults.append(f"kind {kind!r} is none of {', '.join(KINDS)}")
    if not _is_name_list(ports) or len(set(ports)) != len(ports):
        return faults + ["'ports' is not a list of distinct identifiers"]

    inputs  = network.get("inputs", [])
    outputs = network.get("outputs", [])
    stages  = network.get("stages", [])
    devices = network.get("devices", [])
    for key, value in (("inputs", inputs), ("outputs", outputs)):
        if not _is_name_list(value):
            faults.append(f"'{key}' is not a list of identifiers")
    for key, value in (("stages", stages), ("devices", devices)):
        if not isinstance(value, list):
            faults.append(f"'{key}' is not a list")
    if faults:
        return faults

    if ports != [*inputs, *outputs, *SUPPLIES]:
        faults.append(f"ports {' '.join(ports)} are not the inputs, the outputs, VDD and VSS in that order")
    if kind == "logic":
        if not outputs or not stages or not devices:
            faults.append("a logic cell needs outputs, stages and devices")
    elif kind == "tie":
        if inputs or len(outputs) != 1 or len(stages) != 1 or len(devices) != 2:
            faults.append("a tie cell has one output, one stage, two devices and no input")
    elif inputs or outputs or stages or devices:
        faults.append(f"a {kind} cell has no inputs, outputs, stages or devices")

    faults += _stage_faults(stages, inputs, outputs)
    faults += _device_faults(devices)
    if "flop" in network:
        faults += _flop_faults(network["flop"], inputs, outputs)
    return faults


def _stage_faults(stages, inputs, outputs):
    faults = []
    driven = []
    passed = set()
    written = {stage.get("output") for stage in stages if isinstance(stage, dict) and _is_name(stage.get("output"))}
    for number, stage in enumerate(stages):
        keys = set(stage) if isinstance(stage, dict) else None
        if keys not in ({"output", "pulldown"}, {"output", "pulldown", "pullup"}, {"output", "level"},
                        {"output", *PASS_NETS}):
            faults.append(f"stage {number} is not an object with 'output' and 'pulldown' (and 'pullup'), "
                          "'level', or 'pass', 'on' and 'off'")
            continue
        output = stage["output"]
        if not _is_name(output):
            faults.append(f"stage {number}: output {output!r} is not an identifier")
            continue
        if "pullup" in stage and stage["pullup"] != "mirror":
            faults.append(f"stage {output}: pullup {stage['pullup']!r} is not mirror")
        if "level" in stage:
            if stage["level"] not in (0, 1) or isinstance(stage["level"], bool):
                faults.append(f"stage {output}: level {stage['level']!r} is neither 0 nor 1")
            driven.append(output)
            continue

        # Transmission gates may share an output and close a loop, so their
        # nets need only be driven somewhere in the cell.
        if "pass" in stage:
            if output in inputs or (output in driven and output not in passed):
                faults.append(f"stage {number}: {output} is an input or driven by a logic stage")
            for key in PASS_NETS:
                net = stage[key]
                if not _is_name(net):
                    faults.append(f"stage {output}: {key} {net!r} is not a net name")
                elif net not in inputs and net not in written:
                    faults.append(f"stage {output}: {key} {net} is neither an input nor the output of a stage")
            if stage["on"] == stage["off"]:
                faults.append(f"stage {output}: on and off are both {stage['on']}")
            passed.add(output)
            driven.append(output)
            continue

        if output in inputs or output in driven:
            faults.append(f"stage {number}: {output} is an input or already driven")
        for leaf in _tree_faults(stage["pulldown"], faults, f"stage {output}"):
            if leaf not in inputs and leaf not in driven:
                faults.append(f"stage {output}: {leaf} is neither an input nor the output of an earlier stage")
        driven.append(output)
    for output in outputs:
        if stages and output not in driven:
            faults.append(f"output {output} is driven by no stage")
    return faults


def _flop_faults(flop, inputs, outputs):
    """A flop's pins by role: clock, data and the optional clear among the inputs, q and qn among the outputs."""
    if not isinstance(flop, dict):
        return ["'flop' is not an object"]
    faults = [f"flop: unknown role {role!r}" for role in flop if role not in FLOP_PINS]
    pins = {"inputs": inputs, "outputs": outputs}
    for role, kind in FLOP_PINS.items():
        if role not in flop:
            if role != "clear":
                faults.append(f"flop: no {role} pin")
        elif flop[role] not in pins[kind]:
            faults.append(f"flop: {role} {flop[role]!r} is not one of the {kind}")
    values = [value for value in flop.values() if isinstance(value, str)]
    if len(set(values)) != len(values):
        faults.append("flop: a pin takes two roles")
    return faults


def _tree_faults(tree, faults, where):
    """Leaf nets of a pulldown tree, with the faults of its shape added to `faults`."""
    if isinstance(tree, str):
        if not _is_name(tree):
            faults.append(f"{where}: leaf {tree!r} is not a net name")
            return []
        return [tree]
    if not isinstance(tree, dict) or set(tree) != {"op", "args"}:
        faults.append(f"{where}: {tree!r} is neither a net nor an object with 'op' and 'args'")
        return []
    if tree["op"] not in OPS:
        faults.append(f"{where}: unknown op {tree['op']!r}")
        return []
    if not isinstance(tree["args"], list) or len(tree["args"]) < 2:
        faults.append(f"{where}: op {tree['op']} needs a list of at least two args")
        return []
    leaves = []
    for arg in tree["args"]:
        leaves += _tree_faults(arg, faults, where)
    return leaves


def _device_faults(devices):
    faults = []
    names = set()
    for number, device in enumerate(devices):
        if not isinstance(device, dict):
            faults.append(f"device {number} is not an object")
            continue
        label = device.get("name", f"device {number}")
        missing = [key for key in ("name", "model", *TERMINALS, "w", "l", "ng") if key not in device]
        if missing:
            faults.append(f"{label}: no {', '.join(missing)}")
            continue
        if not _is_name(device["name"]) or device["name"] in names:
            faults.append(f"{label}: the name is not an identifier or is used twice")
        names.add(device["name"])
        if device["model"] not in MODELS:
            faults.append(f"{label}: model {device['model']!r} is none of {', '.join(MODELS)}")
        for terminal in TERMINALS:
            if not _is_name(device[terminal]):
                faults.append(f"{label}: terminal {terminal} {device[terminal]!r} is not a net name")
        for key in ("w", "l"):
            value = device[key]
            if not isinstance(value, str) or not MICRONS.match(value) or float(value) <= 0:
                faults.append(f"{label}: {key} {value!r} is not a positive decimal string in um without trailing zeros")
        ng = device["ng"]
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            faults.append(f"{label}: ng {ng!r} is not a positive integer")
    return faults


def _is_name(value):
    return isinstance(value, str) and NAME.match(value) is not None


def _is_name_list(value):
    return isinstance(value, list) and all(_is_name(item) for item in value)


# ----------------------------------------------------------------------------
# Header and SpiceNetlister text
# ----------------------------------------------------------------------------


def header(cell):
    """First lines of a netlist, the same from either writer."""
    return [
        RULE,
        f"* {cell}.spice",
        "* Generated by irstack.netlist from the cell's network, do not edit",
        RULE,
    ]


def with_header(cell, text):
    """`text` with the comment lines it begins with replaced by the header of `cell`."""
    lines = text.split("\n")
    start = 0
    while start < len(lines) and lines[start].startswith("*"):
        start += 1
    return "\n".join(header(cell) + lines[start:])


def spice_text(network):
    lines = [
        *header(network["cell"]),
        "",
        f".SUBCKT {network['cell']}",
        "+ " + "".join(f"{port} " for port in network["ports"]),
        "* No parameters",
        "",
    ]
    for device in network.get("devices", []):
        terminals = "".join(f"{device[terminal]} " for terminal in TERMINALS)
        values = f"w='{device['w']}u' l='{device['l']}u' ng='{device['ng']}' m='1' "
        lines += [f"x{device['name']}", f"+ {terminals}", f"+ {device['model']}", f"+ {values}", ""]
    lines += [".ENDS", "", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def write_text(target, text):
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)


def convert(argv, program, suffix, render, errors=(), writer=None):
    """Command line shared by the netlist writers, which logs the writer that ran."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python -m {program} NETWORK.json OUT{suffix}", file=sys.stderr)
        return 2
    source, target = argv
    try:
        text = render(load_network(source))
    except (NetworkError, *errors) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    write_text(target, text)
    if writer:
        print(f"{program}: wrote {target} with {writer}")
    return 0


def main(argv=None):
    return convert(argv, "irstack.netlist.cdl", ".spice", spice_text, writer="the CDL fallback (hdl21 not used)")


if __name__ == "__main__":
    sys.exit(main())
