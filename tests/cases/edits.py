from pathlib import Path

import gdstk

from buttress.arrays import layout, spec
from buttress.kit import ACTIV, METAL1_TEXT, NWELL, PSD, SUBSTRATE, VIA1

PUMP_ARRAYS = Path(__file__).resolve().parents[2] / "sizing" / "pump_arrays.toml"

WELL_MARGIN = 620  # nm, NWell beyond the ring's outer edge
WELL_INSIDE = 300  # nm, NWell inside the ring's inner edge, short of the units


def _top(source):
    library = gdstk.read_gds(str(source))
    (top,) = library.top_level()
    return library, top


def compiled(folder, name):
    """Build one array of the project's own spec into folder, and return its GDS and its spec."""
    (array,) = [array for array in spec.read(PUMP_ARRAYS) if array.name == name]
    layout.build(array, folder)
    return Path(folder) / f"{name}.gds", array


def _lines(values):
    # Origins within 0.5 um share a line, so a unit moved by an earlier edit keeps its site
    groups = []
    for value in sorted(set(values)):
        if groups and value - groups[-1][-1] <= 0.5:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def _sites(references):
    xs = _lines(round(reference.origin[0], 6) for reference in references)
    ys = _lines(round(reference.origin[1], 6) for reference in references)
    return xs, ys


def shift_unit(source, target, row, column, dx_nm, dy_nm=0):
    """Move the unit at one site (row 0 at the bottom, dummy ring included) by dx_nm and dy_nm."""
    library, top = _top(source)
    units = [reference for reference in top.references if reference.cell.name.endswith("_unit")]
    xs, ys = _sites(units)
    (unit,) = [reference for reference in units
               if round(reference.origin[0], 6) in xs[column] and round(reference.origin[1], 6) in ys[row]]
    unit.origin = (unit.origin[0] + dx_nm / 1000, unit.origin[1] + dy_nm / 1000)
    library.write_gds(str(target))


def open_ring(source, target, row):
    """Take out the right-hand side strip of the guard ring beside one row."""
    library, top = _top(source)
    sides = [reference for reference in top.references if reference.cell.name.endswith("_tap_side")]
    right = max(reference.origin[0] for reference in sides)
    column = sorted((reference for reference in sides if reference.origin[0] == right), key=lambda reference: reference.origin[1])
    top.remove(column[row])
    library.write_gds(str(target))


def _on(polygon, layer):
    return (polygon.layer, polygon.datatype) == layer


def _box(polygons):
    corners = [polygon.bounding_box() for polygon in polygons]
    return (min(low[0] for low, _ in corners), min(low[1] for low, _ in corners),
            max(high[0] for _, high in corners), max(high[1] for _, high in corners))


def ntap_ring(source, target):
    """Redraw the guard ring of a ptap ladder as ntap in an N-well: the strips at the bottom and the top, every
    side segment and the ends of the inner strips where they cross the side columns. The inner strips stay
    ptap, and the Metal1 bars still tie the ring to the supply."""
    library, top = _top(source)
    across = [reference for reference in top.references if reference.cell.name.endswith("_tap_across")]
    sides = [reference for reference in top.references if reference.cell.name.endswith("_tap_side")]
    x0, y0, x1, y1 = _box([polygon for reference in across + sides
                           for polygon in reference.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])])
    strip = _box([polygon for polygon in across[0].cell.polygons if _on(polygon, ACTIV)])
    inside = strip[3] - strip[1] + WELL_INSIDE / 1000
    low, high = min(reference.origin[1] for reference in across), max(reference.origin[1] for reference in across)
    shift = across[0].origin[0]

    def variant(cell, name, keep=None):
        # pSD and the substrate marker come off, or are cut back to keep (a box in the cell's own coordinates)
        copy = cell.copy(f"{cell.name}_{name}")
        implant = [polygon for polygon in copy.polygons if _on(polygon, PSD) or _on(polygon, SUBSTRATE)]
        copy.remove(*implant)
        if keep is not None:
            for polygon in implant:
                copy.add(*gdstk.boolean(polygon, gdstk.rectangle(*keep), "and", layer=polygon.layer, datatype=polygon.datatype))
        library.add(copy)
        return copy

    cells = {"outer": variant(across[0].cell, "ntap"), "side": variant(sides[0].cell, "ntap"),
             "inner": variant(across[0].cell, "inner", ((x0 + inside - shift, -1e3), (x1 - inside - shift, 1e3)))}
    for reference in sides + across:
        if reference in sides:
            cell = cells["side"]
        else:
            cell = cells["outer" if reference.origin[1] in (low, high) else "inner"]
        top.remove(reference)
        top.add(gdstk.Reference(cell, reference.origin, reference.rotation))
    library.remove(across[0].cell, sides[0].cell)

    margin = WELL_MARGIN / 1000
    top.add(*gdstk.boolean(gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin)),
                           gdstk.rectangle((x0 + inside, y0 + inside), (x1 - inside, y1 - inside)), "not",
                           layer=NWELL[0], datatype=NWELL[1]))
    library.write_gds(str(target))


def retie_ring(source, target, text):
    """Take out the Via1 that ties the ring's left bar to each row's supply track, and label the ring text."""
    library, top = _top(source)
    vias = [polygon for polygon in top.polygons if _on(polygon, VIA1)]
    left = min(_box([via])[0] for via in vias)
    cut = [via for via in vias if _box([via])[0] == left]
    top.remove(*cut)
    x_low, y_low, x_high, y_high = _box(cut[:1])
    top.add(gdstk.Label(text, ((x_low + x_high) / 2, (y_low + y_high) / 2), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    library.write_gds(str(target))


def drop_label(source, target, text):
    """Remove every label with this text from the top cell."""
    library, top = _top(source)
    top.remove(*[label for label in top.labels if label.text == text])
    library.write_gds(str(target))


def truncate(source, target):
    """The first half of a GDS file."""
    data = open(source, "rb").read()
    open(target, "wb").write(data[:len(data) // 2])


def empty(target):
    """A GDS whose single top cell holds nothing."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("empty_array")
    library.write_gds(str(target))


def two_tops(first, second, target):
    """Both files' top cells side by side in one library, as two top cells."""
    library, _ = _top(first)
    other, _ = _top(second)
    names = {cell.name for cell in library.cells}
    for cell in other.cells:
        if cell.name not in names:
            library.add(cell)
    library.write_gds(str(target))
