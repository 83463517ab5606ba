import math
import re
from pathlib import Path

import gdstk

from .. import kit
from ..arrays.layout import (CONT_BOTTOM, CONT_SIZE, CONT_SPACE, GRID, POLY_PAD, POLY_PAD_HEIGHT, TAP, VIA_METAL,
                             WELL_MARGIN, LayoutError, _Kit, _rect, _um, _via, place_ring)
from ..kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL3_PIN, METAL3_TEXT, METAL4, METAL5, MIM, NWELL, PSD,
                   THICKGATEOX, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4)

# Distances in nm on the kit's 5 nm grid
DEVICE_GAP = 1200  # Activ to Activ inside a row
ROW_TO_TAP = 2300  # from the row's Activ to the tap strips above and below it, at least
RING_TO_DEVICE = 1500
STUB_WIDTH = 300  # Metal3 from a terminal to its track
TRACK_WIDTH = 300
TRACK_PITCH = 800
CHANNEL_MARGIN = 1200  # between a channel's outer tracks and what lies beyond
RISER_PITCH = 900
RISER_WIDTH = 400
BLOCK_GAP = 3000  # between a channel and the row, array or resistors beside it
BLOCK_RING_GAP = 4000  # from everything inside to the block's substrate tie ring
VIA_STEP = 450  # from a Via1 to the Via2 of the same stack
CAPACITOR_GAP = 4000  # from the resistors to the MIM's Metal5 plate
PLATE_MARGIN = 600  # Metal5 beyond the MIM (MIM.c)
TOP_VIA = 420  # TopVia1 (TV1.a)
TOP_TAB = 1640  # TopMetal1 tab width (TM1.a), which holds TopVia1 with 0.42 um around it (TV1.d)
ISLAND = 620  # Metal5 under TopVia1, 0.1 um around it (TV1.c)
ISLAND_TO_PLATE = 300  # Metal5 island to the bottom plate, more than Mn.b
METAL4_PAD = 400  # square, for Mn.d's least area
PORTS = ("UP", "UPB", "DN", "DNB", "IBIAS", "VCTRL", "EN", "VDD", "VSS")
ARRAYS = ("pump_up_array", "pump_dn_array")

# Nets that swing rail to rail sit on one side of every channel, VCTRL on the other, and the quiet nets
# between them, with a VDD track between the switching and the quiet tracks and a VSS track between
# the quiet ones and VCTRL. The risers follow the same order, so VCTRL runs beside supplies only.
SWITCHING = frozenset({"UP", "UPB", "DN", "DNB", "EN", "enb", "upon", "upoff", "dnon", "dnoff", "ua", "ub", "da", "db"})
CONTROL = "VCTRL"
SUPPLIES = ("VDD", "VSS")

# The source nodes rise on the left, beside the arrays' straps and the steering pairs, because their
# wiring capacitance times the buffer's offset is charge into VCTRL at every pulse
LEFT_RISERS = ("upo", "dno")
LEFT_RISER_GAP = 1500  # from the rows' and arrays' left edge to the first left riser


class Instance:
    def __init__(self, name, nets, model, w=None, l=None, m=1):
        self.name, self.nets, self.model, self.w, self.l, self.m = name, nets, model, w, l, m


def read_netlist(path):
    """Instances of the sized pump netlist, each MOS copy of m listed once per copy."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file (run make)")
    instances = []
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(re.findall(r"(\w+)=([0-9.]+)u?", line))
        model = next((word for word in words if word in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", *ARRAYS)),
                     None)
        if model is None:
            raise LayoutError(f"{path}: no known model in {line!r}")
        nets = words[1:words.index(model)]
        if model in ARRAYS:
            instances.append(Instance(words[0], nets, model))
            continue
        try:
            w, l, count = float(values["w"]), float(values["l"]), int(values.get("m", 1))
        except KeyError as missing:
            raise LayoutError(f"{path}: {words[0]} has no {missing}") from None
        for copy in range(count):
            instances.append(Instance(f"{words[0]}_{copy}" if count > 1 else words[0], nets, model, w, l))
    return instances


# Matched pairs outside the arrays get a dummy of their own size on each side, all terminals on the
# supply, and sit side by side. Other members of a symmetric pair sit together without dummies. The
# steering pairs come first, at the rows' left ends, near the arrays' output straps.
MATCHED = (("XMSD1", "XMSD2"), ("XMSU1", "XMSU2"), ("XMN1", "XMN2"), ("XMP1", "XMP2"))
TOGETHER = (("XMT1", "XMT2"), ("XMC1", "XMC2"), ("XMD1", "XMD2"), ("XMM1", "XMM2"))


def _base(name):
    return re.sub(r"_\d+$", "", name)


def arrange(instances, supply):
    """Row order: each matched pair between two dummies, then the symmetric pairs, then the rest."""
    ordered, used = [], set()
    for pair in MATCHED:
        members = [i for i in instances if _base(i.name) in pair]
        if not members:
            continue
        template = members[0]
        dummy = [Instance(f"XDUMMY_{_base(template.name)[1:]}_{side}", [supply] * 4, template.model, template.w, template.l)
                 for side in ("left", "right")]
        ordered += [dummy[0], *members, dummy[1]]
        used.update(i.name for i in members)
    for pair in TOGETHER:
        members = [i for i in instances if _base(i.name) in pair and i.name not in used]
        ordered += members
        used.update(i.name for i in members)
    ordered += [i for i in instances if i.name not in used]
    return ordered


class Channel:
    """Horizontal Metal2 tracks, one a net, that terminals reach from one side by Metal3 stubs."""

    def __init__(self, name):
        self.name = name
        self.stubs = []  # (net, x, y of the terminal)
        self.y0 = None
        self.reserved = None  # the height left for it, where that was set before its stubs were known

    def add(self, net, x, y):
        self.stubs.append((net, x, y))

    def nets(self):
        order = []
        for net, _, _ in sorted(self.stubs, key=lambda stub: stub[1]):
            if net not in order:
                order.append(net)
        return shielded(order)

    def shields(self):
        return shields(net for net, _, _ in self.stubs)

    def height(self):
        return channel_height(self.nets())

    def check(self):
        if self.reserved is not None and self.height() > self.reserved:
            raise LayoutError(f"channel {self.name} needs {self.height()} nm for {len(self.nets())} tracks, "
                              f"and {self.reserved} nm were left for it")

    def track_y(self, net):
        return self.y0 + CHANNEL_MARGIN + self.nets().index(net) * TRACK_PITCH


def shields(nets):
    """The supply tracks that a channel of these nets adds between its groups of tracks."""
    nets = set(nets)
    switching = nets & SWITCHING
    quiet = nets - SWITCHING - {CONTROL} - set(SUPPLIES)
    needed = []
    if switching and (quiet or CONTROL in nets):
        needed.append("VDD")
    if CONTROL in nets and quiet:
        needed.append("VSS")
    return needed


def shielded(order):
    """Switching tracks, quiet tracks and VCTRL, in that order across the channel, with the shields between
    them. Inside a group the tracks keep the order given."""
    needed = shields(order)
    switching = [net for net in order if net in SWITCHING]
    quiet = [net for net in order if net not in SWITCHING and net != CONTROL and net not in needed]
    control = [CONTROL] if CONTROL in order else []
    upper = ["VDD"] if "VDD" in needed else []
    lower = ["VSS"] if "VSS" in needed else []
    return switching + upper + quiet + lower + control


def channel_height(nets):
    return 2 * CHANNEL_MARGIN + max(len(shielded(list(nets))) - 1, 0) * TRACK_PITCH


def riser_order(nets):
    """Quiet risers, then VSS, VCTRL and VDD, then the switching risers."""
    nets = set(nets)
    quiet = sorted(net for net in nets if net not in SWITCHING and net != CONTROL and net not in SUPPLIES)
    middle = [net for net in ("VSS", CONTROL, "VDD") if net in nets]
    return quiet + middle + sorted(net for net in nets if net in SWITCHING)


def _stack(cell, x, y, direction):
    """Via1 at (x, y), then Via2 one step further in direction (+1 up, -1 down); returns the Via2's y."""
    _via(cell, VIA1, x, y, (METAL1, METAL2))
    upper = y + direction * VIA_STEP
    _rect(cell, METAL2, x - VIA_METAL, min(y, upper) - VIA_METAL, x + VIA_METAL, max(y, upper) + VIA_METAL)
    _via(cell, VIA2, x, upper, (METAL2, METAL3))
    return upper


class Row:
    """MOS devices of one type side by side, inside a tap ring; terminals leave up or down."""

    def __init__(self, device, instances, pcells):
        if not instances:
            raise LayoutError(f"the pump has no {device} device to place")
        self.device = device
        self.instances = instances
        self.parts = []
        for index, instance in enumerate(instances):
            part = pcells.device(f"{device}_{index}", kit.PCELLS[device], round(instance.w * 1000), round(instance.l * 1000))
            self.parts.append(part)
        self.height = max(part.activ[3] - part.activ[1] for part in self.parts)
        x = RING_TO_DEVICE + TAP
        self.x = []
        for part in self.parts:
            self.x.append(x - part.activ[0])
            x += part.activ[2] - part.activ[0] + DEVICE_GAP
        self.width = x - DEVICE_GAP + RING_TO_DEVICE + TAP

        # Taps clear of Cnt.b where a side segment abuts a strip
        margin = pcells.contact_margins(kit.TAPS[device], TAP, TAP)[1]
        self.row_to_tap = ROW_TO_TAP
        while pcells.contact_margins(kit.TAPS[device], self.height + 2 * self.row_to_tap, TAP)[0] + margin < CONT_SPACE:
            self.row_to_tap += GRID
        self.total = self.height + 2 * self.row_to_tap + 2 * TAP
        self.across = pcells.add(f"{device}_tap_across", kit.TAPS[device], {"w": _um(self.width), "l": _um(TAP)})
        self.side = pcells.add(f"{device}_tap_side", kit.TAPS[device],
                               {"w": _um(self.height + 2 * self.row_to_tap), "l": _um(TAP)})

    def draw(self, top, cells, y0, upper, lower, supply_channel):
        """Place the row with its ring bottom at y0. S and D go to channel upper (NMOS) or lower (PMOS)."""
        activ_y = y0 + TAP + self.row_to_tap
        top_y = activ_y + self.height
        ring_top = y0 + self.total
        sd_up = self.device == "nmos"
        sd_channel, gate_channel = (upper, lower) if sd_up else (lower, upper)

        # RING
        place_ring(top, cells[self.across.name], cells[self.side.name], 0, y0, [y0, ring_top - TAP], self.width)
        strip_y = ring_top - TAP // 2 if sd_up else y0 + TAP // 2
        tie_x = TAP // 2
        via_y = _stack(top, tie_x, strip_y, 1 if sd_up else -1)
        supply_channel.add(kit_supply(self.device), tie_x, via_y)

        # DEVICES
        for instance, part, x in zip(self.instances, self.parts, self.x):
            top.add(gdstk.Reference(cells[part.cell], (x / 1000, activ_y / 1000)))
            drain, gate, source = instance.nets[0], instance.nets[1], instance.nets[2]
            for net, column in ((source, part.source_x), (drain, part.drain_x)):
                cx = x + column
                if sd_up:
                    _rect(top, METAL1, cx - 80, activ_y + part.activ[3] - 100, cx + 80, top_y + 600)
                    via_y = _stack(top, cx, top_y + 450, 1)
                else:
                    _rect(top, METAL1, cx - 80, activ_y - 600, cx + 80, activ_y + 100)
                    via_y = _stack(top, cx, activ_y - 450, -1)
                sd_channel.add(net, cx, via_y)

            # Gate contact on the far side from the source and drain
            gate_length = part.gate[2] - part.gate[0]
            pad = min(POLY_PAD, gate_length)
            if pad < CONT_SIZE + 140:
                raise LayoutError(f"{instance.name}: a gate of {gate_length} nm is too short for a contact")
            centre = x + (part.gate[0] + part.gate[2]) // 2
            centre -= centre % GRID
            if sd_up:
                edge = activ_y + part.activ[1]
                _rect(top, GATPOLY, centre - pad // 2, edge - POLY_PAD_HEIGHT, centre + pad // 2, edge)
                _rect(top, CONT, centre - CONT_SIZE // 2, edge - CONT_BOTTOM - CONT_SIZE, centre + CONT_SIZE // 2, edge - CONT_BOTTOM)
                _rect(top, METAL1, centre - 130, edge - 1300, centre + 130, edge - CONT_BOTTOM + 50)
                via_y = _stack(top, centre, edge - 1100, -1)
            else:
                edge = activ_y + part.activ[3]
                _rect(top, GATPOLY, centre - pad // 2, edge, centre + pad // 2, edge + POLY_PAD_HEIGHT)
                _rect(top, CONT, centre - CONT_SIZE // 2, edge + CONT_BOTTOM, centre + CONT_SIZE // 2, edge + CONT_BOTTOM + CONT_SIZE)
                _rect(top, METAL1, centre - 130, edge + CONT_BOTTOM - 50, centre + 130, edge + 1300)
                via_y = _stack(top, centre, edge + 1100, 1)
            gate_channel.add(gate, centre, via_y)

        # WELL, IMPLANT AND OXIDE
        if self.device == "pmos":
            _rect(top, NWELL, -WELL_MARGIN, y0 - WELL_MARGIN, self.width + WELL_MARGIN, ring_top + WELL_MARGIN)
            _rect(top, PSD, RING_TO_DEVICE + TAP - 180, activ_y - 400, self.width - RING_TO_DEVICE - TAP + 180, top_y + 400)
        _rect(top, THICKGATEOX, -WELL_MARGIN, y0 - WELL_MARGIN, self.width + WELL_MARGIN, ring_top + WELL_MARGIN)
        return ring_top


def kit_supply(device):
    return "VSS" if device == "nmos" else "VDD"


def array_cell(library, path, name):
    """The array's top cell without its labels, and its port straps as {port: (x, y_low, y_high)}."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file (run make arrays)")
    source = gdstk.read_gds(str(path))
    tops = [cell for cell in source.top_level() if cell.name == name]
    if len(tops) != 1:
        raise LayoutError(f"{path}: no top cell {name}")
    top = tops[0]
    straps = {}
    metal3 = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == METAL3]
    for label in top.labels:
        if (label.layer, label.texttype) != METAL3_TEXT:
            continue
        x, y = label.origin
        holding = [p for p in metal3 if p.contain((x, y))]
        if not holding:
            raise LayoutError(f"{path}: the label {label.text} lies on no Metal3 strap")
        (x0, y0), (x1, y1) = holding[0].bounding_box()
        straps[label.text] = (round((x0 + x1) * 500), round(y0 * 1000), round(y1 * 1000))
    top.remove(*top.labels)
    for cell in [top, *top.dependencies(True)]:
        if cell.name not in {existing.name for existing in library.cells}:
            library.add(cell)
    (x0, y0), (x1, y1) = top.bounding_box()
    return top, straps, (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def ports_of(spice_path, name):
    text = Path(spice_path).read_text()
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    if not found:
        raise LayoutError(f"{spice_path}: no subcircuit {name}")
    return found.group(1).split()


def build(netlist_path, arrays_folder, out_path):
    """Draw the whole pump from its sized netlist and the compiled arrays; returns its figures."""
    instances = read_netlist(netlist_path)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("chargepump")
    pcells = _Kit("chargepump", Path(out_path).parent)
    block_pcells = _Kit("chargepump_block", Path(out_path).parent)

    arrays = {}
    for instance in [i for i in instances if i.model in ARRAYS]:
        cell, straps, box = array_cell(library, Path(arrays_folder) / f"{instance.model}.gds", instance.model)
        ports = ports_of(Path(arrays_folder) / f"{instance.model}.spice", instance.model)
        if len(ports) != len(instance.nets) or set(ports) != set(straps):
            raise LayoutError(f"{instance.model}: ports {ports} against straps {sorted(straps)}")
        arrays[instance.model] = (cell, straps, box, dict(zip(ports, instance.nets)))
    missing = [name for name in ARRAYS if name not in arrays]
    if missing:
        raise LayoutError(f"the pump places no {', '.join(missing)}")

    mos = {device: [i for i in instances if i.model == kit.MODELS[device]] for device in ("nmos", "pmos")}
    rows = {device: Row(device, arrange(mos[device], kit_supply(device)), pcells) for device in ("nmos", "pmos")}
    resistors = [i for i in instances if i.model == "rppd"]
    resistor_cells = [pcells.add(f"rppd_{k}", "rppd", {"w": _um(round(r.w * 1000)), "l": _um(round(r.l * 1000)), "b": "0"})
                      for k, r in enumerate(resistors)]
    capacitors = [i for i in instances if i.model == "cap_cmim"]
    capacitor_parts = [capacitor_part(pcells, f"cmim_{k}", c) for k, c in enumerate(capacitors)]
    cells = pcells.load(library)

    channels = {name: Channel(name) for name in ("C2", "R", "C1", "B1", "B2", "A2", "A1")}

    # DN ARRAY AT THE BOTTOM
    cell, straps, box, nets = arrays["pump_dn_array"]
    shift_x, shift_y = -box[0], -box[1]
    top.add(gdstk.Reference(cell, (shift_x / 1000, shift_y / 1000)))
    dn_top = box[3] + shift_y
    for port, (x, low, high) in straps.items():
        channels["C2"].add(nets[port], x + shift_x, high + shift_y)
    y = dn_top + BLOCK_GAP
    channels["C2"].y0 = y
    y += channels["C2"].height() + BLOCK_GAP

    # RESISTORS, LYING DOWN, TERMINALS DOWNWARD TO THEIR CHANNEL
    # A PCell's body runs up from 0 to l, so turned a quarter it runs left from 0 to -l.
    channels["R"].y0 = y
    placed = []
    x = 0
    for resistor, pcell in zip(resistors, resistor_cells):
        length = round(resistor.l * 1000)
        placed.append((resistor, pcell, x + length + 1000))
        x += length + 4000
    row_nets = {n for r in resistors for n in r.nets[:2]} | {n for c in capacitors for n in c.nets[:2]}
    channels["R"].reserved = channel_height(row_nets)
    y += channels["R"].reserved + BLOCK_GAP
    resistor_y = y + 700
    for resistor, pcell, rx in placed:
        length = round(resistor.l * 1000)
        top.add(gdstk.Reference(cells[pcell.name], (rx / 1000, resistor_y / 1000), rotation=math.pi / 2))
        for net, tx in ((resistor.nets[0], rx + 185), (resistor.nets[1], rx - length - 185)):
            via_y = _stack(top, tx, resistor_y + 250, -1)
            channels["R"].add(net, tx, via_y)
    row_top = resistor_y + 1500

    # MIM CAPACITORS BESIDE THE RESISTORS, TERMINALS DOWN TO THE SAME CHANNEL
    x = (placed[-1][2] if placed else 0) + CAPACITOR_GAP
    for capacitor, part in zip(capacitors, capacitor_parts):
        terminals, right, upper = draw_capacitor(top, cells, part, capacitor, x, resistor_y - 200)
        for net, tx, ty in terminals:
            channels["R"].add(net, tx, ty)
        placed.append((capacitor, part, right))
        row_top = max(row_top, upper)
        x = right + CAPACITOR_GAP
    y = row_top + BLOCK_GAP

    # NMOS ROW BETWEEN ITS GATE CHANNEL AND ITS SOURCE-DRAIN CHANNEL
    channels["C1"].y0 = y
    # The row's stubs are drawn with the row, so the channels beside it are sized from its instances,
    # dummies included
    nmos_gates = {i.nets[1] for i in rows["nmos"].instances}
    channels["C1"].reserved = channel_height(nmos_gates)
    y += channels["C1"].reserved + BLOCK_GAP
    nmos_y = y
    y = rows["nmos"].draw(top, cells, nmos_y, channels["B1"], channels["C1"], channels["B1"]) + BLOCK_GAP
    channels["B1"].y0 = y
    y += channels["B1"].height()

    # PMOS ROW
    channels["B2"].y0 = y
    pmos_sd = {n for i in rows["pmos"].instances for n in (i.nets[0], i.nets[2])} | {"VDD"}
    channels["B2"].reserved = channel_height(pmos_sd)
    y += channels["B2"].reserved + BLOCK_GAP
    y = rows["pmos"].draw(top, cells, y, channels["A2"], channels["B2"], channels["B2"]) + BLOCK_GAP
    channels["A2"].y0 = y
    y += channels["A2"].height()

    # UP ARRAY AT THE TOP
    channels["A1"].y0 = y
    cell, straps, box, nets = arrays["pump_up_array"]
    channels["A1"].reserved = channel_height(set(nets.values()))
    y += channels["A1"].reserved + BLOCK_GAP
    shift_x, shift_y = -box[0], y - box[1]
    top.add(gdstk.Reference(cell, (shift_x / 1000, shift_y / 1000)))
    for port, (x, low, high) in straps.items():
        channels["A1"].add(nets[port], x + shift_x, low + shift_y)
    ceiling = box[3] + shift_y

    # TRACKS AND STUBS
    for channel in channels.values():
        channel.check()
    width = max(rows["nmos"].width, rows["pmos"].width, *(a[2][2] - a[2][0] for a in arrays.values()),
                *(p[2] + 1000 for p in placed))
    where = draw_stubs(top, channels)

    # RISERS, RING AND PORTS
    riser_nets = riser_order(net for net, found in where.items() if len(found) > 1 or net in PORTS)
    missing = [port for port in PORTS if port not in where]
    if missing:
        raise LayoutError(f"ports with no connection: {missing}")
    right = [net for net in riser_nets if net not in LEFT_RISERS]
    riser_x = {net: width + 3000 + k * RISER_PITCH for k, net in enumerate(right)}
    riser_x.update({net: -LEFT_RISER_GAP - k * RISER_PITCH for k, net in enumerate(n for n in riser_nets if n in LEFT_RISERS)})
    x1 = max(riser_x.values()) + RISER_WIDTH + BLOCK_RING_GAP + TAP
    tie_y = block_ring(top, library, block_pcells, x1, ceiling, riser_x["VSS"])
    draw_risers(top, channels, where, riser_x, tie_y)

    library.add(top)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_path))
    (x0, y0), (x1, y1) = top.bounding_box()
    return {"gds": out_path, "width_um": x1 - x0, "height_um": y1 - y0, "area_um2": (x1 - x0) * (y1 - y0),
            "ceiling": ceiling, "tracks": {name: channel.nets() for name, channel in channels.items()},
            "risers": riser_nets}


def draw_stubs(top, channels):
    """Metal3 from each terminal to its track; returns {net: {channel: [x of each stub]}}.

    A shield track starts at the channel's first stub, whatever its own stubs, and runs to its riser."""
    where = {}
    for channel in channels.values():
        for net, x, y_terminal in channel.stubs:
            track = channel.track_y(net)
            _rect(top, METAL3, x - STUB_WIDTH // 2, min(y_terminal, track) - VIA_METAL, x + STUB_WIDTH // 2,
                  max(y_terminal, track) + VIA_METAL)
            _via(top, VIA2, x, track, (METAL2, METAL3))
            where.setdefault(net, {}).setdefault(channel.name, []).append(x)
        for shield in channel.shields():
            first = min(x for _, x, _ in channel.stubs)
            where.setdefault(shield, {}).setdefault(channel.name, []).append(first)
    return where


class Capacitor:
    def __init__(self, cell, mim, plate):
        self.cell, self.mim, self.plate = cell, mim, plate  # the PCell copy, its MIM and TopMetal1 boxes, nm


def capacitor_part(pcells, name, instance):
    cell = pcells.add(name, "cmim", {"w": _um(round(instance.w * 1000)), "l": _um(round(instance.l * 1000))})
    boxes = [pcells.region(cell, layer).bbox() for layer in (MIM, TOPMETAL1)]
    if any(box.empty() for box in boxes):
        raise LayoutError(f"{instance.name}: the cmim PCell came out without MIM or TopMetal1")
    return Capacitor(cell.name, *((box.left, box.bottom, box.right, box.top) for box in boxes))


def _down_to_metal3(top, x, y):
    """Via4 and Via3 one over the other at (x, y), from Metal5 to a Metal3 pad."""
    _via(top, VIA4, x, y, (METAL4, METAL5))
    _via(top, VIA3, x, y, (METAL3, METAL4))
    _rect(top, METAL4, x - METAL4_PAD // 2, y - METAL4_PAD // 2, x + METAL4_PAD // 2, y + METAL4_PAD // 2)


def draw_capacitor(top, cells, part, instance, x, terminal_y):
    """The MIM with its Metal5 plate's left edge at x, and a tab from each plate down to a Metal3 pad at
    terminal_y: the bottom plate at the left end, the top plate at the right. Returns the terminals as
    (net, x, y), the plate's right edge and its top."""
    mim = part.mim
    width, height = mim[2] - mim[0], mim[3] - mim[1]
    # The top tab's right edge is flush with the TopMetal1 plate, which the PCell draws inside the MIM
    tab_x = (x + PLATE_MARGIN + 800, x + PLATE_MARGIN + part.plate[2] - mim[0] - TOP_TAB // 2)
    if tab_x[1] - tab_x[0] < TOP_TAB + ISLAND_TO_PLATE + ISLAND:
        raise LayoutError(f"{instance.name}: a MIM of {width} nm is too narrow for both tabs")
    island_top = terminal_y + ISLAND // 2
    plate_bottom = island_top + ISLAND_TO_PLATE + 500
    origin_x, origin_y = x + PLATE_MARGIN - mim[0], plate_bottom + PLATE_MARGIN - mim[1]
    top.add(gdstk.Reference(cells[part.cell], (origin_x / 1000, origin_y / 1000)))
    plate = (origin_x + mim[0] - PLATE_MARGIN, origin_y + mim[1] - PLATE_MARGIN)

    # BOTTOM PLATE, MINUS
    bottom_x = tab_x[0]
    _rect(top, METAL5, bottom_x - 500, terminal_y - VIA_METAL, bottom_x + 500, plate[1] + PLATE_MARGIN)
    _down_to_metal3(top, bottom_x, terminal_y)

    # TOP PLATE, PLUS
    top_x = tab_x[1]
    _rect(top, TOPMETAL1, top_x - TOP_TAB // 2, terminal_y - TOP_TAB // 2, top_x + TOP_TAB // 2,
          origin_y + part.plate[1] + TOP_TAB)
    _rect(top, TOPVIA1, top_x - TOP_VIA // 2, terminal_y - TOP_VIA // 2, top_x + TOP_VIA // 2, terminal_y + TOP_VIA // 2)
    _rect(top, METAL5, top_x - ISLAND // 2, terminal_y - ISLAND // 2, top_x + ISLAND // 2, island_top)
    _down_to_metal3(top, top_x, terminal_y)

    terminals = [(instance.nets[1], bottom_x, terminal_y), (instance.nets[0], top_x, terminal_y)]
    return terminals, plate[0] + width + 2 * PLATE_MARGIN, plate[1] + height + 2 * PLATE_MARGIN


def block_ring(top, library, pcells, x1, ceiling, tie_x):
    """The block's ptap ring on VSS around everything up to x1 and ceiling; returns its tie's Via2 y."""
    x0 = y0 = -BLOCK_RING_GAP - TAP
    height = ceiling + BLOCK_RING_GAP + TAP - y0
    margin = pcells.contact_margins("ptap1", TAP, TAP)[1]
    while pcells.contact_margins("ptap1", height - 2 * TAP, TAP)[0] + margin < CONT_SPACE:
        height += GRID
    across = pcells.add("ring_across", "ptap1", {"w": _um(x1 - x0), "l": _um(TAP)})
    side = pcells.add("ring_side", "ptap1", {"w": _um(height - 2 * TAP), "l": _um(TAP)})
    cells = pcells.load(library)
    y1 = y0 + height
    place_ring(top, cells[across.name], cells[side.name], x0, y0, [y0, y1 - TAP], x1)
    for left, bottom, right, upper in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1),
                                       (x1 - TAP, y0, x1, y1)):
        _rect(top, THICKGATEOX, left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, upper + WELL_MARGIN)
    return _stack(top, tie_x, y0 + TAP // 2, 1)


def draw_risers(top, channels, where, riser_x, tie_y):
    """Tracks out to their net's riser, the risers, and each port's pin and label on its riser."""
    for net, found in where.items():
        for name, xs in found.items():
            track = channels[name].track_y(net)
            ends = xs + ([riser_x[net]] if net in riser_x else [])
            _rect(top, METAL2, min(ends) - VIA_METAL, track - TRACK_WIDTH // 2, max(ends) + VIA_METAL,
                  track + TRACK_WIDTH // 2)
            if net in riser_x:
                _via(top, VIA2, riser_x[net], track, (METAL2, METAL3))
        if net not in riser_x:
            continue
        tracks = [channels[name].track_y(net) for name in found]
        low, high = min(tracks) - VIA_METAL, max(tracks) + VIA_METAL
        if net in PORTS:
            low, high = min(low, channels["C2"].y0), max(high, channels["A1"].y0 + channels["A1"].height())
        if net == "VSS":
            low = tie_y - VIA_METAL
        x = riser_x[net]
        _rect(top, METAL3, x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)
        if net in PORTS:
            _rect(top, METAL3_PIN, x - RISER_WIDTH // 2, low, x + RISER_WIDTH // 2, high)
            top.add(gdstk.Label(net, (x / 1000, (low + high) / 2000), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
