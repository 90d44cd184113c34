# ----------------------------------------------------------------------------
# hdl.py
# Cell schematic through hdl21 and ihp-hdl21
# ----------------------------------------------------------------------------
#
# Runs in .venv-hdl21, because hdl21 pins its own pydantic.

import io
import sys
from decimal import Decimal
from importlib.metadata import version

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosHvParams
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

from irstack.netlist.cdl import DOMAIN, TERMINALS, convert, with_header

DEVICES = {"sg13_hv_nmos": HV_NMOS, "sg13_hv_pmos": HV_PMOS}
WRITER  = f"hdl21 {version('hdl21')} and ihp-hdl21 {version('ihp-hdl21')}"


def module(network):
    """The hdl21 module of one cell, one instance for each device."""
    cell = h.Module(name=network["cell"])

    # Signals are kept in a dict of their own, because a net name such as
    # "name" would otherwise meet an attribute of h.Module.
    signals = {}
    for port in network["ports"]:
        signals[port] = cell.add(h.Port(name=port))
    for device in network["devices"]:
        for terminal in TERMINALS:
            net = device[terminal]
            if net not in signals:
                signals[net] = cell.add(h.Signal(name=net))

    for device in network["devices"]:
        params = IhpMosHvParams(
            w=Decimal(device["w"]) * µ,
            l=Decimal(device["l"]) * µ,
            ng=device["ng"],
            m=1,
        )
        connections = {terminal: signals[device[terminal]] for terminal in TERMINALS}
        cell.add(DEVICES[device["model"]](params)(**connections), name=device["name"])
    return cell


def spice_text(network):
    text = io.StringIO()
    h.netlist(module(network), text, fmt="spice", domain=DOMAIN)

    # vlsirtools names itself as the generator, so its header is replaced
    # with irstack's own to keep both writers' files equal.
    return with_header(network["cell"], text.getvalue())


def main(argv=None):
    return convert(argv, "irstack.netlist.hdl", ".spice", spice_text, writer=WRITER)


if __name__ == "__main__":
    sys.exit(main())
