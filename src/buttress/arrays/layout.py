import dataclasses
import math
import tempfile
from pathlib import Path

import gdstk

from .. import kit
from ..kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL3_PIN, METAL3_TEXT, NWELL, PSD, THICKGATEOX,
                   VIA1, VIA2)
from .spec import CASCODE_PORT, GATE_PORT
from .tiling import DUMMY

# Distances in nm on the kit's 5 nm grid
GRID = 5
SOURCE_TO_CASCODE = 600  # Activ gap inside a unit
UNIT_GAP = 800  # Activ gap between units
TAP = 1000  # width of every tap strip
RING_TO_UNIT = 1000
ROW_TO_TAP = 2300  # from a row's Activ top to the tap strip above it, at least
CONT_SPACE = 180  # Cnt.b
TAP_TO_ROW = 1000
GATE_LINE = 1000  # gate and cascode-gate lines, above the row's Activ top
CASCODE_LINE = 1700
LINE_WIDTH = 400
TRACK_FIRST = 600  # drain and supply tracks, from the row's Activ bottom
TRACK_PITCH = 800
STRAP_WIDTH = 600
STRAP_PITCH = 1200
STRAP_TO_RING = 1500
VIA = 190
VIA_METAL = 145  # half of a via's metal pad
POLY_PAD = 600
POLY_PAD_HEIGHT = 640
CONT_SIZE = 160
CONT_BOTTOM = 330  # above the Activ top
WELL_MARGIN = 620  # NWell around a thick-oxide tie (NW.e1)


class LayoutError(RuntimeError):
    pass


@dataclasses.dataclass
class Device:
    """A kit PCell copied to a static cell, with the places that routing needs."""
    cell: str
    activ: tuple  # x0, y0, x1, y1
    gate: tuple
    source_x: int  # centre of the left contact column
    drain_x: int


def _um(nm):
    return f"{nm / 1000:.3f}u"


def _rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def _via(cell, via, x, y, metals):
    half = VIA // 2
    _rect(cell, via, x - half, y - half, x + half, y + half)
    for metal in metals:
        _rect(cell, metal, x - VIA_METAL, y - VIA_METAL, x + VIA_METAL, y + VIA_METAL)


def place_ring(top, across, side, x0, y0, strips, x1):
    """Tap strips across at each y of strips, upright side segments between them at x0 and x1 - TAP,
    and a Metal1 bar down each side. across and side are gdstk cells of the kit's tap PCell."""
    for y in strips:
        top.add(gdstk.Reference(across, (x0 / 1000, y / 1000)))
    for lower in strips[:-1]:
        for x in (x0, x1 - TAP):
            # A side segment is a strip turned upright, abutting the strips above and below it
            top.add(gdstk.Reference(side, ((x + TAP) / 1000, (lower + TAP) / 1000), rotation=math.pi / 2))
    for x in (x0, x1 - TAP):
        _rect(top, METAL1, x + 30, y0 + 30, x + TAP - 30, strips[-1] + TAP - 30)


def _snap(nm):
    return int(round(nm / GRID)) * GRID


class _Kit:
    """Draws the kit's PCells through klayout.db and hands them to gdstk."""

    def __init__(self, prefix, folder):
        import klayout.db as db

        kit.pcell_library()
        self.db = db
        self.source = db.Layout()
        self.source.technology_name = "sg13g2"
        self.out = db.Layout()
        self.out.dbu = 0.001
        self.prefix = prefix
        self.folder = folder
        self.names = []

    def add(self, name, pcell, params):
        db = self.db
        variant = self.source.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        static = self.out.create_cell(f"{self.prefix}_{name}")
        static.copy_tree(variant)
        static.flatten(True)

        # Texts inside kit PCells would name nets in extraction; only the top cell's port labels may.
        for index in self.out.layer_indexes():
            texts = [shape for shape in static.shapes(index).each() if shape.is_text()]
            for shape in texts:
                static.shapes(index).erase(shape)
        self.names.append(static.name)
        return static

    def contact_margins(self, pcell, w, l):
        """Distances from a tap strip's Activ edges to its nearest contacts, along w and along l."""
        variant = self.source.create_cell(pcell, "SG13_dev", {"w": _um(w), "l": _um(l)})
        if variant is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        layer = self.source.layer(*ACTIV)
        activ = self.db.Region(variant.begin_shapes_rec(layer)).bbox()
        contacts = self.db.Region(variant.begin_shapes_rec(self.source.layer(*CONT))).bbox()
        if activ.empty() or contacts.empty():
            raise LayoutError(f"{pcell} w={w} l={l} nm came out without Activ or contacts")
        return contacts.left - activ.left, contacts.bottom - activ.bottom

    def region(self, cell, layer):
        return self.db.Region(cell.begin_shapes_rec(self.out.layer(*layer))).merged()

    def device(self, name, pcell, w, l):
        cell = self.add(name, pcell, {"w": _um(w), "l": _um(l), "ng": "1", "m": "1"})
        activ, gate = self.region(cell, ACTIV).bbox(), self.region(cell, GATPOLY).bbox()
        columns = sorted((shape.bbox() for shape in self.region(cell, METAL1).each()), key=lambda box: box.left)
        if activ.empty() or gate.empty() or len(columns) != 2:
            raise LayoutError(f"{pcell} w={w} l={l} nm came out with {len(columns)} contact columns")
        return Device(cell.name, (activ.left, activ.bottom, activ.right, activ.top), (gate.left, gate.bottom, gate.right, gate.top),
                      columns[0].center().x, columns[1].center().x)

    def load(self, library):
        """Write the static cells and read them into the gdstk library."""
        with tempfile.TemporaryDirectory(dir=self.folder) as scratch:
            path = Path(scratch) / "pcells.gds"
            self.out.write(str(path))
            cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
        missing = [name for name in self.names if name not in cells]
        if missing:
            raise LayoutError(f"the PCell copies {missing} did not come back from GDS")
        for name in self.names:
            library.add(cells[name])
        return cells


def _cascode_x(source, cascode):
    return source.activ[2] + SOURCE_TO_CASCODE - cascode.activ[0]


def _unit(spec, source, cascode, height, cells, library):
    """Source, cascode, their bridge and the two gate contacts, for every site alike."""
    cell = gdstk.Cell(f"{spec.name}_unit")
    cascode_x = _cascode_x(source, cascode)
    cell.add(gdstk.Reference(cells[source.cell], (0, 0)))
    cell.add(gdstk.Reference(cells[cascode.cell], (cascode_x / 1000, 0)))
    low = min(source.activ[3], cascode.activ[3])

    # MID NODE
    _rect(cell, METAL1, source.drain_x - 80, 0, cascode_x + cascode.source_x + 80, low)

    # GATE CONTACTS
    for device, offset, line in ((source, 0, GATE_LINE), (cascode, cascode_x, CASCODE_LINE)):
        gate_length = device.gate[2] - device.gate[0]
        pad = min(POLY_PAD, gate_length)
        if pad < CONT_SIZE + 140:
            raise LayoutError(f"{spec.name}: a gate of {gate_length} nm is too short for a contact")
        centre = _snap(offset + (device.gate[0] + device.gate[2]) / 2)
        top = device.activ[3]
        _rect(cell, GATPOLY, centre - pad // 2, top, centre + pad // 2, top + POLY_PAD_HEIGHT)
        _rect(cell, CONT, centre - CONT_SIZE // 2, top + CONT_BOTTOM, centre + CONT_SIZE // 2, top + CONT_BOTTOM + CONT_SIZE)
        _rect(cell, METAL1, centre - 130, top + CONT_BOTTOM - 50, centre + 130, height + line)
        _via(cell, VIA1, centre, height + line, (METAL1, METAL2))

    library.add(cell)
    columns = {"source": source.source_x, "mid": source.drain_x, "drain": cascode_x + cascode.drain_x}
    return cell, low, columns


def build(spec, folder, grid=None):
    """Draw one array and write folder/NAME.gds. Returns the layout's figures.

    grid is the placement to draw, dummy ring included; by default the spec's own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = spec.placement() if grid is None else grid
    if not grid or not grid[0] or len({len(row) for row in grid}) != 1:
        raise LayoutError(f"{spec.name}: the placement must be a non-empty grid of rows of equal length")
    rows, columns = len(grid), len(grid[0])
    groups = list(spec.groups)
    strangers = sorted({name for row in grid for name in row} - set(groups) - {DUMMY})
    if strangers:
        raise LayoutError(f"{spec.name}: the placement holds {strangers}, which are not groups of the array")

    pcells = _Kit(spec.name, folder)
    pcell = kit.PCELLS[spec.device]
    source = pcells.device("source", pcell, round(spec.source.w * 1000), round(spec.source.l * 1000))
    cascode = pcells.device("cascode", pcell, round(spec.cascode.w * 1000), round(spec.cascode.l * 1000))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(spec.name)

    # LADDER OF TAP STRIPS
    # Rows and strips alternate, so every device sits within a few um of a tie (LU.a, LU.b).
    tap_pcell = kit.TAPS[spec.device]
    unit_width = _cascode_x(source, cascode) + cascode.activ[2]
    pitch_x = unit_width + UNIT_GAP
    row_height = max(source.activ[3], cascode.activ[3])
    # The kit's tap PCell centres its contacts along w, so a side segment's end contacts may fall closer
    # than Cnt.b to the contacts of the strip it abuts. The gap under each row grows until they clear.
    strip_margin = pcells.contact_margins(tap_pcell, TAP, TAP)[1]
    row_to_tap = ROW_TO_TAP
    while pcells.contact_margins(tap_pcell, row_height + row_to_tap + TAP_TO_ROW, TAP)[0] + strip_margin < CONT_SPACE:
        row_to_tap += GRID
        if row_to_tap > ROW_TO_TAP + 400:
            raise LayoutError(f"{spec.name}: no gap under the rows lets the side contacts clear Cnt.b")
    pitch_y = row_height + row_to_tap + TAP + TAP_TO_ROW
    ring_left = 0
    first_unit_x = ring_left + TAP + RING_TO_UNIT
    units_right = first_unit_x + (columns - 1) * pitch_x + unit_width
    ring_right = units_right + RING_TO_UNIT
    ring_width = ring_right + TAP - ring_left
    row_y = [TAP + TAP_TO_ROW + r * pitch_y for r in range(rows)]
    strip_y = [0] + [y + row_height + row_to_tap for y in row_y]
    ring_top = strip_y[-1] + TAP

    across = pcells.add("tap_across", tap_pcell, {"w": _um(ring_width), "l": _um(TAP)})
    segment = strip_y[1] - TAP
    side = pcells.add("tap_side", tap_pcell, {"w": _um(segment), "l": _um(TAP)})
    cells = pcells.load(library)
    unit, track_limit, unit_columns = _unit(spec, source, cascode, row_height, cells, library)

    place_ring(top, cells[across.name], cells[side.name], ring_left, 0, strip_y, ring_right + TAP)

    # UNITS
    for r, row in enumerate(grid):
        for c, _ in enumerate(row):
            top.add(gdstk.Reference(unit, ((first_unit_x + c * pitch_x) / 1000, row_y[r] / 1000)))

    # WELL, IMPLANT AND OXIDE
    if spec.device == "pmos":
        _rect(top, NWELL, ring_left - WELL_MARGIN, -WELL_MARGIN, ring_right + TAP + WELL_MARGIN, ring_top + WELL_MARGIN)
        for y in row_y:
            _rect(top, PSD, first_unit_x - 180, y - 400, units_right + 180, y + row_height + 400)
    _rect(top, THICKGATEOX, ring_left - WELL_MARGIN, -WELL_MARGIN, ring_right + TAP + WELL_MARGIN, ring_top + WELL_MARGIN)

    # TRACKS AND STRAPS
    nets = [spec.supply, GATE_PORT, CASCODE_PORT, *(group.upper() for group in groups)]
    strap_x = {net: ring_left - STRAP_TO_RING - j * STRAP_PITCH for j, net in enumerate(nets)}
    track_y = {net: TRACK_FIRST + j * TRACK_PITCH for j, net in enumerate([spec.supply, *(g.upper() for g in groups)])}
    if max(track_y.values()) + VIA_METAL > track_limit:
        raise LayoutError(f"{spec.name}: {len(track_y)} tracks need W of at least "
                          f"{(max(track_y.values()) + VIA_METAL) / 1000:g} um, and the units have {track_limit / 1000:g} um")
    spans = {net: [] for net in nets}

    def line(net, y):
        half = LINE_WIDTH // 2
        _rect(top, METAL2, strap_x[net] - STRAP_WIDTH // 2, y - half, units_right, y + half)
        _via(top, VIA2, strap_x[net], y, (METAL2, METAL3))
        spans[net].append(y)

    for r, row in enumerate(grid):
        base = row_y[r]
        line(GATE_PORT, base + row_height + GATE_LINE)
        line(CASCODE_PORT, base + row_height + CASCODE_LINE)
        present = [spec.supply] + [group.upper() for group in groups if group in row]
        for net in present:
            line(net, base + track_y[net])
        _via(top, VIA1, ring_left + TAP // 2, base + track_y[spec.supply], (METAL1, METAL2))
        for c, group in enumerate(row):
            x = first_unit_x + c * pitch_x
            supply_y = base + track_y[spec.supply]
            _via(top, VIA1, x + unit_columns["source"], supply_y, (METAL1, METAL2))
            if group == DUMMY:
                _via(top, VIA1, x + unit_columns["mid"], supply_y, (METAL1, METAL2))
                _via(top, VIA1, x + unit_columns["drain"], supply_y, (METAL1, METAL2))
            else:
                _via(top, VIA1, x + unit_columns["drain"], base + track_y[group.upper()], (METAL1, METAL2))

    # PORTS
    for net in nets:
        low, high = min(spans[net]) - LINE_WIDTH, max(spans[net]) + LINE_WIDTH
        x = strap_x[net]
        _rect(top, METAL3, x - STRAP_WIDTH // 2, low, x + STRAP_WIDTH // 2, high)
        _rect(top, METAL3_PIN, x - STRAP_WIDTH // 2, low, x + STRAP_WIDTH // 2, high)
        top.add(gdstk.Label(net, (x / 1000, (low + high) / 2000), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    library.add(top)
    path = folder / f"{spec.name}.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    return {"gds": path, "width_um": x1 - x0, "height_um": y1 - y0, "area_um2": (x1 - x0) * (y1 - y0), "rows": rows, "columns": columns}
