# ----------------------------------------------------------------------------
# lef.py
# LEF abstracts of the row cells and their site
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from irstack.layout import template
from irstack.netlist.cdl import NetworkError, load_network, write_text
from irstack.views.templates import environment


CLASSES = {"logic": "CORE", "tie": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
PIN_METAL = "Metal1"
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")
FOREIGN_LABELS = ("Metal2.text", "Metal2.pin")
OBS_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# layers joined where their shapes meet
LINKS = [("Cont", "GatPoly"), ("Cont", "Diffusion"), ("Cont", "Metal1")]
LINKS += [pair for lower, via, upper in zip(OBS_METALS, VIAS, OBS_METALS[1:]) for pair in ((lower, via), (via, upper))]


class LefError(ValueError):
    """A layout that cannot be abstracted, with the file named."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    abutment: bool
    layer: str = PIN_METAL
    shapes: list = field(default_factory=list)
    diff_area: str = ""
    gate_area: str = ""


# ----------------------------------------------------------------------------
# Numbers and shapes
# ----------------------------------------------------------------------------


def microns(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def square_microns(area, dbu):
    """Area in um2 to 4 decimals, as the kit writes it.

    The fifth decimal is cut rather than rounded, because a smaller gate or
    diffusion area can only raise the antenna ratio that the router computes.
    """
    ticks = int(Fraction(area) * Fraction(str(dbu)) ** 2 * 10000)
    return f"{ticks // 10000}.{ticks % 10000:04d}".rstrip("0").rstrip(".")


def statements(polygons, dbu):
    """RECT for each box, POLYGON for the rest; a polygon with holes is cut into pieces."""
    pieces = []
    for polygon in polygons:
        if polygon.holes():
            pieces += [db.Polygon(piece) for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        else:
            pieces.append(polygon)
    pieces.sort(key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().top, piece.bbox().right))

    found = []
    for piece in pieces:
        if piece.is_box():
            box = piece.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            found.append("RECT " + " ".join(microns(value, dbu) for value in corners))
        else:
            points = [f"{microns(point.x, dbu)} {microns(point.y, dbu)}" for point in piece.each_point_hull()]
            found.append("POLYGON " + " ".join(points))
    return found


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------


class Drawing:
    """The top cell of one GDS file, read by the kit's layer names."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise LefError(f"{path}: layout not found")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LefError(f"{path}: not a readable layout ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LefError(f"{path}: needs exactly one top cell, has {names}")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.numbers = template.load_layers()

    def _index(self, name):
        return self.layout.find_layer(*self.numbers[name])

    def region(self, name):
        index = self._index(name)
        region = db.Region()
        if index is not None:
            region.insert(self.top.begin_shapes_rec(index))
        return region

    def metal(self, metal):
        return (self.region(f"{metal}.drawing") + self.region(f"{metal}.pin")).merged()

    def labels(self, names):
        """(text, point) of every label on the named layers, in top-cell coordinates."""
        found = []
        for name in names:
            index = self._index(name)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    found.append((text.string, text.trans.disp.to_p()))
                shapes.next()
        return sorted(found, key=lambda label: (label[0], label[1].x, label[1].y))

    def where(self, point):
        return f"({microns(point.x, self.dbu)}, {microns(point.y, self.dbu)})"


def outline(drawing):
    region = drawing.region("prBoundary.boundary").merged()
    if region.is_empty():
        raise LefError(f"{drawing.path}: no outline on prBoundary.boundary")
    if region.count() != 1 or not region.is_box():
        raise LefError(f"{drawing.path}: the outline on prBoundary.boundary is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{drawing.path}: the outline starts at {drawing.where(box.p1)}, not at the origin")
    return box


def pin_polygons(drawing, ports):
    """Merged Metal1 polygons of each port, by its labels, and the unlabelled rest."""
    metal = list(drawing.metal(PIN_METAL).each())
    owners = [None] * len(metal)
    for text, point in drawing.labels(LABEL_LAYERS):
        if text not in ports:
            raise LefError(f"{drawing.path}: label {text} at {drawing.where(point)} is no port of the cell")
        hits = [number for number, polygon in enumerate(metal) if polygon.inside(point)]
        if not hits:
            raise LefError(f"{drawing.path}: label {text} at {drawing.where(point)} is on no {PIN_METAL} shape")
        for number in hits:
            if owners[number] not in (None, text):
                raise LefError(f"{drawing.path}: labels {owners[number]} and {text} are on one {PIN_METAL} shape")
            owners[number] = text

    foreign = drawing.labels(FOREIGN_LABELS)
    if foreign:
        text, point = foreign[0]
        raise LefError(f"{drawing.path}: label {text} at {drawing.where(point)} is not on {PIN_METAL}, where every pin is drawn")

    shapes = {port: [polygon for polygon, owner in zip(metal, owners) if owner == port] for port in ports}
    unlabelled = [port for port, found in shapes.items() if not found]
    if unlabelled:
        raise LefError(f"{drawing.path}: port {', '.join(unlabelled)} has no label on {PIN_METAL}")
    rest = [polygon for polygon, owner in zip(metal, owners) if owner is None]
    return shapes, rest


# ----------------------------------------------------------------------------
# Antenna areas
# ----------------------------------------------------------------------------


def conductors(drawing):
    """Merged shapes of every conducting layer, and the gates (GatPoly over Activ).

    The gates cut Activ into its source and drain pieces, the layer Diffusion.
    """
    activ = drawing.region("Activ.drawing").merged()
    poly = drawing.region("GatPoly.drawing").merged()
    layers = {"GatPoly": poly, "Diffusion": activ - poly, "Cont": drawing.region("Cont.drawing").merged()}
    for metal in OBS_METALS:
        layers[metal] = drawing.metal(metal)
    for via in VIAS:
        layers[via] = drawing.region(f"{via}.drawing").merged()
    return layers, activ & poly


def reach(layers, polygons):
    """Shapes of each layer on the net of the given Metal1 polygons."""
    found = {name: db.Region() for name in layers}
    found[PIN_METAL] = layers[PIN_METAL].interacting(db.Region(polygons))
    grown = True
    while grown:
        grown = False
        for first, second in LINKS:
            for source, target in ((first, second), (second, first)):
                joined = layers[target].interacting(found[source])
                if joined.count() > found[target].count():
                    found[target] = joined
                    grown = True
    return found


def antenna(drawing, layers, gates, port, polygons, devices):
    """Gate and diffusion area (dbu2) on the net of one signal pin.

    A pin that the network puts on a gate or a source or drain must reach
    one in the layout, so that a broken net never reads as an area of 0.
    """
    net = reach(layers, polygons)
    gate = (gates & net["GatPoly"]).area()
    diff = net["Diffusion"].area()

    gated = [device["name"] for device in devices if device["g"] == port]
    joined = [device["name"] for device in devices if port in (device["d"], device["s"])]
    if gated and not gate:
        raise LefError(f"{drawing.path}: pin {port} reaches no gate, but gates {', '.join(gated)} in the network")
    if joined and not diff:
        raise LefError(f"{drawing.path}: pin {port} reaches no source or drain, but is on {', '.join(joined)} in the network")
    if not (gate or diff):
        raise LefError(f"{drawing.path}: pin {port} reaches no gate and no source or drain")
    return gate, diff


# ----------------------------------------------------------------------------
# Abstracts
# ----------------------------------------------------------------------------


def cell_lef(gds_path, network):
    drawing = Drawing(gds_path)
    name = drawing.top.name
    if name != network["cell"]:
        raise LefError(f"{gds_path}: top cell {name} is not the network's cell {network['cell']}")
    box = outline(drawing)
    shapes, rest = pin_polygons(drawing, network["ports"])
    layers, gates = conductors(drawing)

    pins = []
    for port in network["ports"]:
        if port in SUPPLIES:
            pin = Pin(port, "INOUT", SUPPLIES[port], True)
        else:
            pin = Pin(port, "INPUT" if port in network["inputs"] else "OUTPUT", "SIGNAL", False)
            gate, diff = antenna(drawing, layers, gates, port, shapes[port], network.get("devices", []))
            pin.gate_area = square_microns(gate, drawing.dbu) if gate else ""
            pin.diff_area = square_microns(diff, drawing.dbu) if diff else ""
        pin.shapes = statements(shapes[port], drawing.dbu)
        pins.append(pin)

    obstructions = []
    for metal in OBS_METALS:
        polygons = rest if metal == PIN_METAL else list(drawing.metal(metal).each())
        if polygons:
            obstructions.append((metal, statements(polygons, drawing.dbu)))

    return environment().get_template("cell.lef.j2").render(
        name=name,
        source=os.path.basename(gds_path),
        kind=CLASSES[network["kind"]],
        width=microns(box.width(), drawing.dbu),
        height=microns(box.height(), drawing.dbu),
        site=template.SITE_NAME,
        pins=pins,
        obstructions=obstructions,
    )


def site_lef(path):
    return environment().get_template("site.lef.j2").render(
        file=os.path.basename(path),
        name=template.SITE_NAME,
        width=microns(template.SITE_W, 0.001),
        height=microns(template.HEIGHT, 0.001),
    )


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irstack.views.lef")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("lef", nargs="?")
    parser.add_argument("--network", help="network JSON (default build/network/CELL.json)")
    parser.add_argument("--site", metavar="LEF", help="write the site LEF instead")
    args = parser.parse_args(argv)

    try:
        if args.site:
            if args.gds or args.lef:
                parser.error("--site takes no layout")
            target, text = args.site, site_lef(args.site)
        else:
            if not (args.gds and args.lef):
                parser.error("give a layout and a LEF file, or --site")
            cell = os.path.splitext(os.path.basename(args.gds))[0]
            network = load_network(args.network or os.path.join("build", "network", f"{cell}.json"))
            target, text = args.lef, cell_lef(args.gds, network)
    except (LefError, NetworkError, RuntimeError) as error:
        print(f"irstack.views.lef: {error}", file=sys.stderr)
        return 1

    write_text(target, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
