# ----------------------------------------------------------------------------
# leakage.py
# Leakage power of every input vector from DC operating points
# ----------------------------------------------------------------------------

from pathlib import Path

from irstack.characterise import arcs, ngspice

RAIL_MARGIN = 0.1            # share of the supply an output may sit off its rail
TIE_BOUND   = 1e-15          # W, what an operating point resolves without a path between the rails


def port_nodes(network, ports, k, inputs, outputs):
    """Nodes of instance k in port order, its sources (inputs at their levels
    and the supply) and the node sets of its outputs."""
    nodes, sources, nodeset = [], [], []
    for port in ports:
        if port in network["inputs"]:
            nodes.append(f"{port.lower()}{k}")
            sources.append((f"v{port.lower()}{k}", nodes[-1], inputs[port]))
        elif port in network["outputs"]:
            nodes.append(f"{port.lower()}{k}")
            nodeset.append((nodes[-1], outputs[port]))
        elif port == "VDD":
            nodes.append(f"vdd{k}")
            sources.append((f"vvdd{k}", nodes[-1], True))
        elif port == "VSS":
            nodes.append("0")
        else:
            raise ngspice.RunError(f"port {port} of the netlist is not a port of the network")
    return nodes, sources, nodeset


def instances(network, ports):
    """Sources, instance nodes and node sets of each input vector."""
    result = []
    for k, levels in enumerate(arcs.vectors(network)):
        settled = arcs.evaluate(network, levels)
        nodes, sources, nodeset = port_nodes(network, ports, k, levels, settled)
        missing = [pin for pin in [*network["inputs"], *network["outputs"], "VDD", "VSS"] if pin not in ports]
        if missing:
            raise ngspice.RunError(f"the netlist has no port {missing[0]}")
        result.append({"when": arcs.when_text(levels), "levels": levels, "settled": settled,
                       "nodes": nodes, "sources": sources, "nodeset": nodeset})
    return result


def deck(cell, corner, models, netlist, vectors, template="models.sp.j2"):
    prints = []
    for vector in vectors:
        prints += [f"i({source})" for source, _, _ in vector["sources"]]
        prints += [f"v({node})" for node, _ in vector["nodeset"]]
    text = ngspice.render("leakage.sp.j2", cell=cell, corner=corner, model_dir=str(models),
                          netlist=str(Path(netlist).resolve()), vectors=vectors, prints=prints,
                          models=template)
    return text, prints


def powers(values, vectors, vdd, bounded=False):
    """Leakage in pW of each vector: V I summed over supplies and input drivers.

    ngspice counts a source's current into its positive node, so a source that
    delivers power has a negative current. A source at 0 V delivers none.

    A tie has no path between the rails, and its operating point gives a few
    aW of either sign. With bounded set, such a cell's leakage must lie
    within TIE_BOUND and is written as that bound.
    """
    result = []
    for vector in vectors:
        power = 0.0
        for source, _, level in vector["sources"]:
            power += -(vdd if level else 0.0) * values[f"i({source})"]
        for node, level in vector["nodeset"]:
            voltage = values[f"v({node})"]
            target = vdd if level else 0.0
            if abs(voltage - target) > RAIL_MARGIN * vdd:
                raise ngspice.RunError(f"at {vector['when']} output {node} sits at {voltage:.4g} V, not {target:g} V")
        if bounded:
            if not abs(power) <= TIE_BOUND:
                raise ngspice.RunError(f"the tie leaks {power:.4g} W, more than the {TIE_BOUND:g} W of a cell "
                                       "without a path between the rails")
            power = TIE_BOUND
        elif not power > 0:
            raise ngspice.RunError(f"at {vector['when']} the leakage is {power:.4g} W, not positive")
        result.append({"when": vector["when"], "power": power * 1e12})
    return result


def characterise(cell, corner, models, netlist, folder, kit, network, template="models.sp.j2"):
    """Leakage of every input vector of one cell at one corner in pW, and the CPU seconds."""
    try:
        ports = ngspice.subckt_ports(netlist, cell)
        vectors = instances(network, ports)
        text, prints = deck(cell, corner, models, netlist, vectors, template)
        stdout, cpu = ngspice.run(text, folder, "leakage", kit)
        values = ngspice.read_prints(stdout, prints)
        return powers(values, vectors, corner["vdd"], network["kind"] == "tie"), cpu
    except ngspice.RunError as error:
        raise ngspice.CharacteriseError(cell, "leakage", corner["name"], str(error)) from None


def greatest(results):
    """cell_leakage_power: the vector with the greatest leakage."""
    if not results:
        raise ValueError("no leakage vector")
    return max(results, key=lambda result: result["power"])


def mean(results):
    if not results:
        raise ValueError("no leakage vector")
    return sum(result["power"] for result in results) / len(results)
