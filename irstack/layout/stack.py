# ----------------------------------------------------------------------------
# stack.py
# Shared-diffusion transistor rows and gate columns
# ----------------------------------------------------------------------------
#
# Standard library only. Boxes are (left, bottom, right, top) tuples in nm.

import math
from fractions import Fraction

from irstack.layout import template


class PlanError(ValueError):
    pass


class Device:
    def __init__(self, gate, width, name):
        self.gate = gate
        self.width = width
        self.name = name


class Rules:
    """Device rules of the kit in nm."""

    def __init__(self, rules=None, pcell=None):
        rules = rules or template.load_rules()
        pcell = pcell or template.load_pcell_params()

        def rule(name):
            return template.nm(rules[name])

        self.pcell_grid          = template.nm(pcell["grid"])
        self.pcell_epsilon       = Fraction(str(pcell["epsilon1"]))
        self.cont                = rule("Cnt_a")
        self.cont_space          = rule("Cnt_b")
        self.cont_activ          = rule("Cnt_c")
        self.cont_poly_enclosure = rule("Cnt_d")
        self.poly_cont_activ     = rule("Cnt_e")
        self.cont_gate           = rule("Cnt_f")
        self.poly_endcap         = rule("Gat_c")
        self.poly_activ          = rule("Gat_d")
        self.poly_space          = rule("Gat_b")
        self.metal1_endcap       = rule("M1_c1")
        self.metal1_enclosure    = rule("M1_c")
        self.metal1_space        = rule("M1_b")
        self.wire_half           = rule("V1_a") // 2 + rule("V1_c")
        self.gate_length         = template.GATE_L


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------


def is_break(slot):
    return isinstance(slot, dict) and "break" in slot


def column_tracks(columns, slots):
    """x track of every gate column; a break in either row opens two more tracks."""
    tracks = []
    for index in range(len(columns)):
        if index == 0:
            tracks.append(1)
            continue
        wide = is_break(slots["n"][index]) or is_break(slots["p"][index])
        tracks.append(tracks[-1] + (4 if wide else 2))
    return tracks


def track_x(track):
    return template.TRACK_X_OFFSET + template.TRACK_X * track


def cell_width(tracks):
    return (tracks[-1] + 2) * template.TRACK_X


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------


def pcell_floor(value, rules):
    """The PCells' GridFix: down to their grid, less their epsilon."""
    return math.floor(Fraction(value) / rules.pcell_grid + rules.pcell_epsilon) * rules.pcell_grid


def contact_offsets(height, rules):
    """Bottoms of the contacts in a column, from the Activ bottom, counted and spread as the PCells do."""
    size, space, over = rules.cont, rules.cont_space, rules.cont_activ
    count = math.floor(Fraction(height - 2 * over + space, size + space) + rules.pcell_epsilon)
    if count <= 0:
        return []
    if count == 1:
        return [pcell_floor(Fraction(height - size, 2), rules)]
    step = Fraction(height - 2 * over - size * count, count - 1) + size
    return [pcell_floor(over + index * step, rules) for index in range(count)]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


class Row:
    """Activ, contacts and Metal1 pads of one diffusion row.

    The NMOS row grows up from the bottom of its band and the PMOS row down
    from the top of its band.
    """

    def __init__(self, name, devices, slots, xs, edge, up, rules, reach=None):
        if len(slots) != len(devices) + 1:
            raise PlanError(f"{name} row: {len(devices)} columns need {len(devices) + 1} slots, "
                            f"the plan gives {len(slots)}")
        self.name = name
        self.devices = devices
        self.slots = slots
        self.xs = xs
        self.edge = edge
        self.up = up
        self.rules = rules
        self.reach = reach or {}
        self.activ = []
        self.channels = {}
        self.contacts = []
        self.pads = []

        half = rules.gate_length // 2
        for index, device in enumerate(devices):
            if device is None:
                continue
            self.channels[index] = self.box(xs[index] - half, xs[index] + half, device.width)
            self.activ.append(self.channels[index])
        for index, slot in enumerate(slots):
            self.draw_slot(index, slot)

    def span(self, height):
        if self.up:
            return self.edge, self.edge + height
        return self.edge - height, self.edge

    def box(self, left, right, height):
        bottom, top = self.span(height)
        return (left, bottom, right, top)

    def draw_slot(self, index, slot):
        left = self.devices[index - 1] if index > 0 else None
        right = self.devices[index] if index < len(self.devices) else None
        where = f"{self.name} slot {index}"
        if slot is None:
            if left is not None or right is not None:
                raise PlanError(f"{where}: a device next to it needs diffusion, the slot is null")
            return
        if not isinstance(slot, dict):
            raise PlanError(f"{where}: {slot!r} is not a slot")

        if is_break(slot):
            nets = slot["break"]
            if left is None or right is None or len(nets) != 2:
                raise PlanError(f"{where}: a break needs a device on both sides and two nets")
            self.row_end(index, index - 1, +1, nets[0])
            self.row_end(index, index, -1, nets[1])
            return

        net, contact = slot.get("net"), slot.get("contact")
        if not isinstance(net, str) or not isinstance(contact, bool):
            raise PlanError(f"{where}: a slot needs a net name and a contact flag, not {slot!r}")
        if left is not None and right is not None:
            self.shared(index, net, contact)
        elif left is not None:
            self.row_end(index, index - 1, +1, net, contact)
        elif right is not None:
            self.row_end(index, index, -1, net, contact)
        else:
            raise PlanError(f"{where}: diffusion {net} has no device on either side")

    def row_end(self, slot, column, side, net, contact=True):
        """Source or drain at the end of a diffusion run, placed as the PCells place it."""
        rules = self.rules
        device = self.devices[column]
        edge = self.xs[column] + side * (rules.gate_length // 2)
        near = edge + side * rules.cont_gate
        far = near + side * rules.cont
        left, right = min(near, far), max(near, far)
        self.activ.append(self.box(min(edge, far + side * rules.cont_activ),
                                   max(edge, far + side * rules.cont_activ), device.width))
        if contact:
            self.contact_column(slot, net, left, right, device.width)

    def shared(self, slot, net, contact):
        """Diffusion between two gates, stepped where their widths differ."""
        rules = self.rules
        half = rules.gate_length // 2
        x_left, x_right = self.xs[slot - 1], self.xs[slot]
        width_left, width_right = self.devices[slot - 1].width, self.devices[slot].width
        narrow, wide = min(width_left, width_right), max(width_left, width_right)
        self.activ.append(self.box(x_left + half, x_right - half, narrow))
        if wide > narrow:
            # The wide part keeps Gat.d from the narrow gate's poly, so every
            # gate stays a rectangle.
            if width_left < width_right:
                self.activ.append(self.box(x_left + half + rules.poly_activ, x_right - half, wide))
            else:
                self.activ.append(self.box(x_left + half, x_right - half - rules.poly_activ, wide))
        if contact:
            centre = (x_left + x_right) // 2
            self.contact_column(slot, net, centre - rules.cont // 2, centre + rules.cont // 2, wide)

    def contact_column(self, slot, net, left, right, height):
        rules = self.rules
        offsets = contact_offsets(height, rules)
        if not offsets:
            raise PlanError(f"{self.name} slot {slot}: Activ {height} nm high holds no contact")
        bottom = self.span(height)[0]

        # A column held to part of the Activ leaves Metal1 tracks free over
        # the rest, and stays whole where the part holds no contact.
        low, high = self.reach.get(net, self.reach.get(None, (bottom, bottom + height)))
        low, high = max(low, bottom), min(high, bottom + height)
        held = contact_offsets(high - low, rules) if high > low else []
        if held and (low, high) != (bottom, bottom + height):
            bottom, offsets = low, held

        boxes = [(left, bottom + offset, right, bottom + offset + rules.cont) for offset in offsets]
        self.contacts.extend(boxes)
        self.pads.append({
            "net": net,
            "slot": slot,
            "box": (left - rules.metal1_enclosure, boxes[0][1] - rules.metal1_endcap,
                    right + rules.metal1_enclosure, boxes[-1][3] + rules.metal1_endcap),
        })

    def poly(self):
        """Gate poly of this row alone, with the end caps of the PCells."""
        cap = self.rules.poly_endcap
        return [(left, bottom - cap, right, top + cap) for left, bottom, right, top in self.channels.values()]


def row_devices(columns, side):
    devices = []
    for index, column in enumerate(columns):
        entry = column.get(side)
        if entry is None:
            devices.append(None)
            continue
        try:
            devices.append(Device(entry["gate"], template.nm(float(entry["w"])), entry.get("device", "")))
        except (KeyError, TypeError, ValueError):
            raise PlanError(f"column {index} {side}: {entry!r} needs a gate and a width") from None
    return devices


# ----------------------------------------------------------------------------
# Poly contacts
# ----------------------------------------------------------------------------


def box_distance(first, second):
    dx = max(0, first[0] - second[2], second[0] - first[2])
    dy = max(0, first[1] - second[3], second[1] - first[3])
    return math.hypot(dx, dy)


def poly_contact(x, y, rules):
    half = rules.cont // 2
    return (x - half, y - half, x + half, y + half)


def poly_contact_fits(x, y, activ, rules):
    contact = poly_contact(x, y, rules)
    return all(box_distance(contact, box) >= rules.poly_cont_activ for box in activ)


# ----------------------------------------------------------------------------
# Logic cell
# ----------------------------------------------------------------------------


def held_reach(rules, free=2):
    """Contact spans of the PMOS row that keep `free` track rows open at each end of the band.

    Signal contacts keep to the lower part of the band, so wires can cross
    above them. VDD contacts keep to the upper part, so wires can cross
    below their straps.
    """
    rows = [template.TRACK_Y_OFFSET + template.TRACK_Y * row for row in range(template.TRACKS)]
    rows = [y for y in rows if template.P_BAND[0] < y < template.P_BAND[1]]
    if len(rows) < 2 * free + 1:
        return {}
    clearance = rules.wire_half + rules.metal1_space + rules.metal1_endcap
    top = rows[-free] - clearance + rules.cont_activ
    bottom = rows[free - 1] + clearance - rules.cont_activ
    return {None: (template.P_BAND[0], top), "VDD": (bottom, template.P_BAND[1])}


class Geometry:
    """Devices, gate poly and terminal pads of a single-row logic cell.

    With `held`, the PMOS contact columns keep to part of their Activ
    (held_reach), which opens Metal1 tracks across the PMOS band.
    """

    def __init__(self, plan, rules, held=False):
        self.name = plan.get("cell", "?")
        columns, slots = plan.get("columns"), plan.get("slots")
        if not isinstance(columns, list) or not columns:
            raise PlanError(f"{self.name}: the plan has no gate columns")
        for side in ("n", "p"):
            if not isinstance(slots, dict) or not isinstance(slots.get(side), list):
                raise PlanError(f"{self.name}: the plan needs slots for the n and p rows")
            if len(slots[side]) != len(columns) + 1:
                raise PlanError(f"{self.name} {side} row: {len(columns)} columns need {len(columns) + 1} slots, "
                                f"the plan gives {len(slots[side])}")

        for index, column in enumerate(columns):
            if not isinstance(column, dict):
                raise PlanError(f"{self.name}: column {index} is {column!r}, not a column")
            if column.get("n") is None or column.get("p") is None:
                raise PlanError(f"{self.name}: column {index} holds one device only, "
                                "which the generator cannot draw yet")
            for side in ("n", "p"):
                if not isinstance(column[side], dict):
                    raise PlanError(f"{self.name}: column {index} {side} is {column[side]!r}, not a device")

        self.rules = rules
        self.tracks = column_tracks(columns, slots)
        self.xs = [track_x(track) for track in self.tracks]
        self.width = cell_width(self.tracks)
        self.nmos = Row(f"{self.name} NMOS", row_devices(columns, "n"), slots["n"], self.xs,
                        template.N_BAND[0], True, rules)
        self.held = held
        self.pmos = Row(f"{self.name} PMOS", row_devices(columns, "p"), slots["p"], self.xs,
                        template.P_BAND[1], False, rules, held_reach(rules) if held else None)
        self.activ = self.nmos.activ + self.pmos.activ
        self.contacts = self.nmos.contacts + self.pmos.contacts
        for row, band in ((self.nmos, template.N_BAND), (self.pmos, template.P_BAND)):
            for box in row.activ:
                if box[1] < band[0] or box[3] > band[1]:
                    raise PlanError(f"{row.name}: Activ {box[3] - box[1]} nm high leaves the band "
                                    f"{band[0]}..{band[1]} nm")

        self.draw_gates(columns)
        margins = (("Activ", self.activ, template.ACTIV_MARGIN), ("GatPoly", self.poly, template.POLY_MARGIN))
        for layer, boxes, margin in margins:
            if min(box[0] for box in boxes) < margin or max(box[2] for box in boxes) > self.width - margin:
                raise PlanError(f"{self.name}: {layer} comes nearer than {margin} nm to a side edge")
        self.sort_pads()

    def draw_gates(self, columns):
        rules = self.rules
        half = rules.gate_length // 2
        bottom, top = template.N_BAND[0] - rules.poly_endcap, template.P_BAND[1] + rules.poly_endcap

        # poly contact rows in the band gap, the middle one first
        rows = [template.TRACK_Y_OFFSET + template.TRACK_Y * row
                for row in range(template.HEIGHT // template.TRACK_Y)]
        rows = [y for y in rows if template.N_BAND[1] < y < template.P_BAND[0]]
        middle = (template.N_BAND[1] + template.P_BAND[0]) / 2
        self.contact_rows = sorted(rows, key=lambda y: (abs(y - middle), y))
        if not self.contact_rows:
            raise PlanError(f"{self.name}: no track row lies in the band gap")

        # A split column carries its NMOS and its PMOS gate on two pieces of
        # poly, cut in the gap, each with a poly contact of its own.
        self.split = [column["n"].get("gate") != column["p"].get("gate") for column in columns]
        self.cut_reach = rules.cont // 2 + rules.cont_poly_enclosure
        self.cut = self.cut_contacts() if any(self.split) else None
        self.poly = []
        for x, split in zip(self.xs, self.split):
            if split:
                self.poly.append((x - half, bottom, x + half, self.cut["n"] + self.cut_reach))
                self.poly.append((x - half, self.cut["p"] - self.cut_reach, x + half, top))
            else:
                self.poly.append((x - half, bottom, x + half, top))

        # Adjacent columns of one gate net are joined by a poly bar in the gap,
        # so the group needs a single poly contact.
        self.groups = []
        for index, column in enumerate(columns):
            if self.split[index]:
                for side in ("n", "p"):
                    self.groups.append({"net": column[side]["gate"], "columns": [index], "side": side})
                continue
            gate = column["n"]["gate"]
            last = self.groups[-1] if self.groups else None
            if last and "side" not in last and last["net"] == gate and last["columns"][-1] == index - 1:
                last["columns"].append(index)
            else:
                self.groups.append({"net": gate, "columns": [index]})

        bar_half = rules.cont // 2 + rules.cont_poly_enclosure
        bar_y = self.contact_rows[0]
        for group in self.groups:
            group_xs = [self.xs[index] for index in group["columns"]]
            if "side" in group:
                site = (group_xs[0], self.cut[group["side"]])
                if not poly_contact_fits(*site, self.activ, rules):
                    raise PlanError(f"{self.name}: the {group['side']} gate {group['net']} of column "
                                    f"{group['columns'][0]} has no room for a poly contact")
                group["sites"] = [site]
                continue
            if len(group_xs) > 1:
                bar = (group_xs[0], bar_y - bar_half, group_xs[-1], bar_y + bar_half)
                if any(box_distance(bar, box) < rules.poly_activ for box in self.activ):
                    raise PlanError(f"{self.name}: the poly bar of gate {group['net']} comes too near Activ")
                self.poly.append(bar)
            centre = (len(group_xs) - 1) / 2
            ordered = sorted(group_xs, key=lambda x: (abs(group_xs.index(x) - centre), x))
            group["sites"] = [(x, y) for y in self.contact_rows for x in ordered
                              if poly_contact_fits(x, y, self.activ, rules)]
            if not group["sites"]:
                raise PlanError(f"{self.name}: gate {group['net']} has no room for a poly contact")

    def cut_contacts(self):
        """Heights of the NMOS and PMOS poly contacts in a split column.

        Two neighbouring track rows in the gap take the contacts. The rows
        are nearer than two poly pads and the poly space, so each contact
        moves off its row by half the shortfall. Its Metal1 pad still covers
        the row, where the router reaches it.
        """
        rules = self.rules
        need = 2 * self.cut_reach + rules.poly_space
        slack = rules.cont // 2 + rules.metal1_endcap
        middle = (template.N_BAND[1] + template.P_BAND[0]) / 2
        rows = sorted(self.contact_rows)
        pairs = sorted(zip(rows, rows[1:]), key=lambda pair: abs(sum(pair) / 2 - middle))
        bands = [(0, template.N_BAND[0], self.width, template.N_BAND[1]),
                 (0, template.P_BAND[0], self.width, template.P_BAND[1])]
        for low, high in pairs:
            shortfall = max(0, need - (high - low))
            shift = math.ceil(shortfall / (2 * rules.pcell_grid)) * rules.pcell_grid
            cut = {"n": low - shift, "p": high + shift}
            if shift <= slack and all(poly_contact_fits(self.xs[0], y, bands, rules) for y in cut.values()):
                return cut
        raise PlanError(f"{self.name}: the band gap has no room to cut the poly of a split column")

    def sort_pads(self):
        self.pads = []
        self.straps = []
        for row, rail, other in ((self.nmos, "VSS", "VDD"), (self.pmos, "VDD", "VSS")):
            for pad in row.pads:
                if pad["net"] == other:
                    raise PlanError(f"{row.name} slot {pad['slot']}: {other} cannot be strapped across the cell")
                if pad["net"] != rail:
                    self.pads.append(pad)
                    continue
                left, bottom, right, top = pad["box"]
                if rail == "VSS":
                    self.straps.append((rail, (left, 0, right, top)))
                else:
                    self.straps.append((rail, (left, bottom, right, template.HEIGHT)))
