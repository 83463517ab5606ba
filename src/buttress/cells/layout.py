import math
from pathlib import Path

import gdstk

from .. import kit
from ..arrays.layout import VIA, LayoutError, _Kit, _rect
from ..kit import (ACTIV, CONT, GATPOLY, GATPOLY_PIN, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN,
                   METAL2_TEXT, NWELL, PR_BOUNDARY, PSD, THICKGATEOX, VIA1)
from . import channel, description
from .netlist import CELLS as netlist_cells
from .description import SUPPLIES

# Distances in nm on the kit's 5 nm grid
PITCH = 480  # placement pitch, Metal2 track pitch and the grid of every column
TAP_HALF = 150  # half the height of a tap strip's Activ
RAIL_HALF = 240
PSD_OVER_TAP = 30  # pSD.c1
PSD_TO_NGATE = 400  # pSD.j1
PSD_OVER_PGATE = 400  # pSD.i1
PSD_TO_NTAP = 30  # pSD.d1
WELL_MARGIN = 620  # NW.c1, NW.d1, NW.e1
OXIDE_MARGIN = 270  # TGO.a
CONTACT_MARGIN = 70  # Cnt.c
PAD_TO_ACTIV = 220  # a poly contact's centre to device Activ: Cnt.e and half a contact
NMOS_BOTTOM = TAP_HALF + PSD_OVER_TAP + PSD_TO_NGATE
PMOS_TOP_GAP = TAP_HALF + PSD_TO_NTAP + PSD_OVER_PGATE
STRAP = 160
M1_SPACE = 180  # M1.b
VIA_PAD = (210, 290)  # Metal1 around a Via1 on a strap: V1.c across, V1.c1 along
GATE_PAD = (360, 260)  # Metal1 over a poly contact and its Via1, large enough for M1.d
TRUNK = 200
TRUNK_END = 145  # Metal2 past the outer vias: half a via and M2.c1
CONT_SIZE = 160
POLY_END = 150  # poly past a contact's centre: half a contact and Cnt.d

# The row's own well, oxide and pin shapes replace the PCells' copies, which reach past the cell's sides
STRIPPED = (NWELL, THICKGATEOX, METAL1_PIN, GATPOLY_PIN)

TEST_ROW = "logic_test_row"


def _nm(um):
    return int(round(um * 1000))


def _up(value, step):
    return -(-value // step) * step


def x_of(index):
    return PITCH // 2 + index * PITCH


class Geometry:
    """Heights shared by every cell of the row, from its track count and widest devices."""

    def __init__(self, row):
        self.tracks = row.tracks
        self.widest = widest = {kind: _nm(w) for kind, w in row.w_max.items()}
        self.first_track = _up(NMOS_BOTTOM + widest["nmos"] + PAD_TO_ACTIV, PITCH)
        highest = self.first_track + (row.tracks - 1) * PITCH
        self.height = _up(highest + PAD_TO_ACTIV + widest["pmos"] + PMOS_TOP_GAP, PITCH)
        self.pmos_top = self.height - PMOS_TOP_GAP
        lowest_pmos = self.pmos_top - widest["pmos"]
        self.well_y = lowest_pmos - WELL_MARGIN
        self.psd_y = lowest_pmos - PSD_OVER_PGATE
        if self.well_y < NMOS_BOTTOM + widest["nmos"] + WELL_MARGIN:
            raise LayoutError(f"a row of {row.tracks} tracks puts the NWell edge closer than NW.d1 to the widest "
                              "nmos; give it more tracks")

    def track_y(self, track):
        return self.first_track + (self.tracks - 1 - track) * PITCH

    def crowded(self):
        """For each row, the tracks whose via pads would come closer than M1.b to its widest devices' contacts."""
        lowest_pmos = self.pmos_top - self.widest["pmos"]
        highest_nmos = NMOS_BOTTOM + self.widest["nmos"]
        half = VIA_PAD[1] // 2
        return {"pmos": {k for k in range(self.tracks) if lowest_pmos - self.track_y(k) - half < M1_SPACE},
                "nmos": {k for k in range(self.tracks) if self.track_y(k) - half - highest_nmos < M1_SPACE}}


class Parts:
    """The kit's nmosHV and pmosHV, one static copy for each size and set of contact columns kept."""

    def __init__(self, prefix, folder):
        self.pcells = _Kit(prefix, folder)
        self.shapes = {}
        self.copies = {}

    def get(self, device, keep_left, keep_right):
        size = (device.kind, _nm(device.w), _nm(device.l))
        if size not in self.shapes:
            name = f"{device.kind}_{size[1]}_{size[2]}"
            self.shapes[size] = self.pcells.device(name, kit.PCELLS[device.kind], size[1], size[2])
            self.pcells.names.remove(self.shapes[size].cell)
        shape = self.shapes[size]
        key = (size, keep_left, keep_right)
        if key not in self.copies:
            layout = self.pcells.out
            source = layout.cell(shape.cell)
            copy = layout.create_cell(f"{shape.cell}_{'c' if keep_left else 'o'}{'c' if keep_right else 'o'}")
            copy.copy_shapes(source)
            for layer in STRIPPED:
                copy.shapes(layout.layer(*layer)).clear()
            middle = (shape.gate[0] + shape.gate[2]) // 2
            for layer in (CONT, METAL1):
                shapes = copy.shapes(layout.layer(*layer))
                dropped = [item for item in shapes.each()
                           if (item.bbox().center().x < middle and not keep_left)
                           or (item.bbox().center().x > middle and not keep_right)]
                for item in dropped:
                    shapes.erase(item)
            self.pcells.names.append(copy.name)
            self.copies[key] = copy.name
        return self.copies[key], shape

    def load(self, library):
        return self.pcells.load(library)


def _box(cell, layer, x0, y0, x1, y1):
    _rect(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _centred(cell, layer, x, y, size):
    _rect(cell, layer, x - size[0] // 2, y - size[1] // 2, x + size[0] // 2, y + size[1] // 2)


def _via1(cell, x, y, pad):
    _centred(cell, METAL1, x, y, pad)
    _centred(cell, VIA1, x, y, (VIA, VIA))


class Drawn:
    def __init__(self, name, cell, width, height, pins, devices):
        self.name, self.cell, self.width, self.height = name, cell, width, height
        self.pins = pins  # port: (layer of the pin, box, label point)
        self.devices = devices


def draw(netlist, cell_description, row, geometry, folder, library):
    """One row cell, added to the gdstk library with its device copies."""
    name = cell_description.name
    plan = channel.plan(cell_description, netlist, row, geometry.crowded())
    width, height = plan.width * PITCH, geometry.height
    parts = Parts(name, folder)

    # DEVICES
    kept = {}
    for column in plan.diffusions:
        for owner in column.owners.values():
            if owner:
                kept[(owner[0].device.name, owner[1])] = True
    placed = []
    for gate in plan.gates:
        for kind in ("pmos", "nmos"):
            slot = getattr(gate, kind)
            copy, shape = parts.get(slot.device, (slot.device.name, "left") in kept,
                                    (slot.device.name, "right") in kept)
            placed.append((gate, kind, slot, copy, shape))
    cells = parts.load(library)
    top = gdstk.Cell(name)
    where = {}  # (device, side): contact column x; device: (bottom, top, gate width)
    for gate, kind, slot, copy, shape in placed:
        x = x_of(gate.index) - (shape.gate[0] + shape.gate[2]) // 2
        height_activ = shape.activ[3] - shape.activ[1]
        y = (geometry.pmos_top - height_activ if kind == "pmos" else NMOS_BOTTOM) - shape.activ[1]
        top.add(gdstk.Reference(cells[copy], (x / 1000, y / 1000)))
        where[(slot.device.name, "left")] = x + shape.source_x
        where[(slot.device.name, "right")] = x + shape.drain_x
        where[slot.device.name] = (y + shape.activ[1], y + shape.activ[3], shape.gate[2] - shape.gate[0])

    # CONTACT COLUMNS
    stubs = {(pin.index, pin.side): pin for pin in plan.stubs}
    for column in plan.diffusions:
        x = x_of(column.index)
        ends = {}
        for kind, owner in column.owners.items():
            if owner is None:
                continue
            device = owner[0].device.name
            bottom, upper, _ = where[device]
            contact = where[(device, owner[1])]
            _box(top, METAL1, min(x, contact) - STRAP // 2, bottom, max(x, contact) + STRAP // 2, upper)
            ends[kind] = (bottom, upper)
        p, n = column.nets["pmos"], column.nets["nmos"]
        through = stubs.get((column.index, "through"))
        if p and p == n:
            _box(top, METAL1, x - STRAP // 2, ends["nmos"][0], x + STRAP // 2, ends["pmos"][1])
            if through:
                _strap_via(top, x, geometry.track_y(plan.tracks[p]), ends["nmos"][1], ends["pmos"][0])
            continue
        if p == SUPPLIES["pmos"]:
            _box(top, METAL1, x - STRAP // 2, ends["pmos"][0], x + STRAP // 2, height)
        elif (column.index, "top") in stubs:
            y = geometry.track_y(plan.tracks[p])
            _box(top, METAL1, x - STRAP // 2, y, x + STRAP // 2, ends["pmos"][1])
            _strap_via(top, x, y, None, ends["pmos"][0])
        if n == SUPPLIES["nmos"]:
            _box(top, METAL1, x - STRAP // 2, 0, x + STRAP // 2, ends["nmos"][1])
        elif (column.index, "bottom") in stubs:
            y = geometry.track_y(plan.tracks[n])
            _box(top, METAL1, x - STRAP // 2, ends["nmos"][0], x + STRAP // 2, y)
            _strap_via(top, x, y, ends["nmos"][1], None)

    # Bridges across a break, inside the row
    for kind, left, right, net in plan.bridges:
        owners = [column.owners[kind][0].device.name for column in plan.diffusions if column.index in (left, right)]
        spans = [where[device] for device in owners]
        bottom, upper = max(span[0] for span in spans), min(span[1] for span in spans)
        _box(top, METAL1, x_of(left) - STRAP // 2, bottom, x_of(right) + STRAP // 2, upper)

    # GATE COLUMNS
    for gate in plan.gates:
        x = x_of(gate.index)
        p_bottom, _, p_length = where[gate.pmos.device.name]
        _, n_top, n_length = where[gate.nmos.device.name]
        p_net, n_net = gate.pmos.device.gate, gate.nmos.device.gate
        if p_net == n_net:
            length = min(p_length, n_length)
            _box(top, GATPOLY, x - length // 2, n_top, x + length // 2, p_bottom)
            if (gate.index, "through") in stubs:
                _gate_contact(top, x, geometry.track_y(plan.tracks[p_net]))
            continue
        y = geometry.track_y(plan.tracks[p_net])
        _box(top, GATPOLY, x - p_length // 2, y - POLY_END, x + p_length // 2, p_bottom)
        _gate_contact(top, x, y)
        y = geometry.track_y(plan.tracks[n_net])
        _box(top, GATPOLY, x - n_length // 2, n_top, x + n_length // 2, y + POLY_END)
        _gate_contact(top, x, y)

    # TRUNKS AND SIGNAL PINS
    pins = {}
    for net, (left, right) in plan.trunks.items():
        y = geometry.track_y(plan.tracks[net])
        box = (x_of(left) - TRUNK_END, y - TRUNK // 2, x_of(right) + TRUNK_END, y + TRUNK // 2)
        _rect(top, METAL2, *box)
        if net in netlist.ports:
            first = min(pin.index for pin in plan.stubs if pin.net == net)
            pins[net] = (METAL2_PIN, box, (x_of(first), y))

    # RAILS, TAPS, WELL AND IMPLANTS
    for net, y in (("VSS", 0), ("VDD", height)):
        box = (0, y - RAIL_HALF, width, y + RAIL_HALF)
        _rect(top, METAL1, *box)
        pins[net] = (METAL1_PIN, box, (width // 2, y))
    _tap(top, width, 0, OXIDE_MARGIN)
    _rect(top, PSD, 0, -TAP_HALF - PSD_OVER_TAP, width, TAP_HALF + PSD_OVER_TAP)
    _tap(top, width, height, WELL_MARGIN)
    _rect(top, PSD, 0, geometry.psd_y, width, height - TAP_HALF - PSD_TO_NTAP)
    _rect(top, NWELL, 0, geometry.well_y, width, height + TAP_HALF + WELL_MARGIN)
    _rect(top, THICKGATEOX, 0, -TAP_HALF - OXIDE_MARGIN, width, height + TAP_HALF + OXIDE_MARGIN)
    _rect(top, PR_BOUNDARY, 0, 0, width, height)

    # PORT LABELS
    for net, (layer, box, (x, y)) in pins.items():
        _rect(top, layer, *box)
        text = METAL1_TEXT if layer == METAL1_PIN else METAL2_TEXT
        top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=text[0], texttype=text[1]))
    missing = sorted(set(netlist.ports) - set(pins))
    if missing:
        raise LayoutError(f"{name}: ports {missing} have no pin")

    library.add(top)
    return Drawn(name, top, width, height, pins, len(placed)), plan


def _strap_via(cell, x, y, below, above):
    """A Via1 on a strap, its pad widened on to the contact column below or above where the gap between
    them would be a notch narrower than M1.b."""
    _via1(cell, x, y, VIA_PAD)
    half = VIA_PAD[1] // 2
    if below is not None and y - half - below < M1_SPACE:
        _box(cell, METAL1, x - VIA_PAD[0] // 2, below, x + VIA_PAD[0] // 2, y)
    if above is not None and above - y - half < M1_SPACE:
        _box(cell, METAL1, x - VIA_PAD[0] // 2, y, x + VIA_PAD[0] // 2, above)


def _gate_contact(cell, x, y):
    _centred(cell, CONT, x, y, (CONT_SIZE, CONT_SIZE))
    _via1(cell, x, y, GATE_PAD)


def _tap(cell, width, y, margin):
    """A tap strip centred on the rail at y, its ends margin in from the sides, a contact at each grid
    column that fits."""
    _rect(cell, ACTIV, margin, y - TAP_HALF, width - margin, y + TAP_HALF)
    for index in range(width // PITCH):
        x = x_of(index)
        if x - CONT_SIZE // 2 - CONTACT_MARGIN >= margin and x + CONT_SIZE // 2 + CONTACT_MARGIN <= width - margin:
            _centred(cell, CONT, x, y, (CONT_SIZE, CONT_SIZE))


# TEST ROW

def walk(count):
    """An Eulerian circuit over the complete directed graph of count nodes with a loop at each node."""
    unused = {node: list(range(count)) for node in range(count)}
    stack, path = [0], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def draw_test_row(drawn, netlists, library):
    """Every cell beside every other, each also mirrored about its vertical axis. Each instance's signal
    pins are labelled as ports of their own (A_7), the rails as VDD and VSS."""
    variants = [(cell, mirrored) for cell in drawn for mirrored in (False, True)]
    order = walk(len(variants))
    top = gdstk.Cell(TEST_ROW)
    x = 0
    ports, lines = [], []
    for number, node in enumerate(order):
        name, mirrored = variants[node]
        cell = drawn[name]
        if mirrored:
            top.add(gdstk.Reference(cell.cell, ((x + cell.width) / 1000, 0), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cell.cell, (x / 1000, 0)))
        nets = []
        for port in netlists[name].ports:
            if port in SUPPLIES.values():
                nets.append(port)
                continue
            net = f"{port}_{number}"
            layer, (x0, y0, x1, y1), (label_x, label_y) = cell.pins[port]
            if mirrored:
                x0, x1, label_x = cell.width - x1, cell.width - x0, cell.width - label_x
            _rect(top, layer, x + x0, y0, x + x1, y1)
            top.add(gdstk.Label(net, ((x + label_x) / 1000, label_y / 1000), layer=METAL2_TEXT[0],
                                texttype=METAL2_TEXT[1]))
            nets.append(net)
            ports.append(net)
        lines.append(f"X{number} {' '.join(nets)} {name}")
        x += cell.width
    height = next(iter(drawn.values())).height
    for net, y in (("VSS", 0), ("VDD", height)):
        _rect(top, METAL1_PIN, 0, y - RAIL_HALF, x, y + RAIL_HALF)
        top.add(gdstk.Label(net, (x / 2000, y / 1000), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    library.add(top)
    ports += ["VDD", "VSS"]
    return top, [variants[node] for node in order], ports, lines, x


def _subcircuit(path):
    text = Path(path).read_text()
    start = text.lower().index(".subckt")
    end = text.lower().index(".ends", start)
    return text[start:text.index("\n", end) + 1]


def build(description_path, netlist_folder, out_folder):
    """Every cell of the description into out_folder/CELL.gds, and the test row with its schematic."""
    description_path, netlist_folder, out_folder = Path(description_path), Path(netlist_folder), Path(out_folder)
    row, _ = description.read_row(description_path)
    names = description.cell_names(description_path)
    missing = [name for name in netlist_cells if name not in names]
    if missing:
        raise LayoutError(f"{description_path} describes no {', '.join(missing)}")
    geometry = Geometry(row)
    out_folder.mkdir(parents=True, exist_ok=True)
    drawn, netlists, figures = {}, {}, {}
    for name in names:
        netlist = description.read_netlist(netlist_folder / f"{name}.spice", name)
        _, cell_description = description.read_cell(description_path, name, netlist)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell, plan = draw(netlist, cell_description, row, geometry, out_folder, library)
        library.write_gds(str(out_folder / f"{name}.gds"))
        drawn[name], netlists[name] = cell, netlist
        figures[name] = {"gds": out_folder / f"{name}.gds", "width_um": cell.width / 1000,
                         "height_um": cell.height / 1000, "area_um2": cell.width * cell.height / 1e6,
                         "devices": cell.devices, "tracks": max(plan.tracks.values(), default=-1) + 1}

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in drawn.values():
        for used in [cell.cell, *cell.cell.dependencies(True)]:
            library.add(used)
    _, order, ports, lines, width = draw_test_row(drawn, netlists, library)
    library.write_gds(str(out_folder / f"{TEST_ROW}.gds"))
    schematic = out_folder / f"{TEST_ROW}.spice"
    header = (f"* {TEST_ROW}: generated by buttress cell-layout from {description_path} and {netlist_folder}, "
              "do not edit\n")
    body = "".join(_subcircuit(netlist_folder / f"{name}.spice") + "\n" for name in names)
    schematic.write_text(header + body + f".subckt {TEST_ROW} {' '.join(ports)}\n" + "\n".join(lines)
                         + f"\n.ends {TEST_ROW}\n")
    figures[TEST_ROW] = {"gds": out_folder / f"{TEST_ROW}.gds", "spice": schematic, "placements": len(order),
                         "width_um": width / 1000, "height_um": geometry.height / 1000, "ports": ports}
    return figures
