# ----------------------------------------------------------------------------
# verilog.py
# Functional Verilog models of the logic cells
# ----------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass

import jinja2

from irstack.netlist.cdl import convert, network_faults

TEMPLATES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "templates")
TOP_GATES = {"&": "nand", "|": "nor"}
INNER_GATES = {"&": "and", "|": "or"}

KEYWORDS = {
    "always", "and", "assign", "begin", "buf", "case", "default", "else", "end", "endmodule",
    "for", "function", "if", "initial", "inout", "input", "integer", "module", "nand", "nor",
    "not", "or", "output", "parameter", "reg", "specify", "supply0", "supply1", "table",
    "time", "tri", "wire", "xnor", "xor",
}


@dataclass
class Gate:
    kind: str
    output: str
    inputs: list


class VerilogError(ValueError):
    """A network that has no Verilog model."""


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------


def gates_of(network):
    """Gate primitives of every stage, and the wires that join them."""
    faults = network_faults(network)
    if faults:
        cell = network.get("cell", "network") if isinstance(network, dict) else "network"
        raise VerilogError(f"{cell}: " + "; ".join(faults))
    if network["kind"] != "logic":
        raise VerilogError(f"{network['cell']} is a {network['kind']} cell and has no Verilog model")

    nets = {*network["ports"]}
    for stage in network["stages"]:
        nets.add(stage["output"])
    clashes = sorted(nets & KEYWORDS)
    if clashes:
        raise VerilogError(f"{network['cell']}: net {clashes[0]} is a Verilog keyword")

    wires = [stage["output"] for stage in network["stages"] if stage["output"] not in network["outputs"]]
    gates = []
    counter = iter(range(10 ** 6))

    def fresh():
        while True:
            name = f"node{next(counter)}"
            if name not in nets:
                nets.add(name)
                wires.append(name)
                return name

    def inner(tree):
        if isinstance(tree, str):
            return tree
        output = fresh()
        inputs = [inner(arg) for arg in tree["args"]]
        gates.append(Gate(INNER_GATES[tree["op"]], output, inputs))
        return output

    for stage in network["stages"]:
        tree = stage["pulldown"]
        if isinstance(tree, str):
            gates.append(Gate("not", stage["output"], [tree]))
        else:
            inputs = [inner(arg) for arg in tree["args"]]
            gates.append(Gate(TOP_GATES[tree["op"]], stage["output"], inputs))
    return gates, wires


def verilog_text(network):
    gates, wires = gates_of(network)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template("cell.v.j2").render(
        cell=network["cell"],
        ports=[*network["inputs"], *network["outputs"]],
        inputs=network["inputs"],
        outputs=network["outputs"],
        wires=wires,
        gates=gates,
    )


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    return convert(argv, "irstack.views.verilog", ".v", verilog_text, (VerilogError,))


if __name__ == "__main__":
    sys.exit(main())
