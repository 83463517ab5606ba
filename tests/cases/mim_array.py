import klayout.db as db

from buttress import kit
from buttress.kit import METAL1, METAL1_TEXT, METAL5, METAL5_TEXT, TOPMETAL1, TOPMETAL2, TOPMETAL2_TEXT, TOPVIA2

# Distances in nm on the kit's 5 nm grid
GRID = 5
UNIT = 10000  # MIM side, square
PITCH = 16000
TRACK = 1600  # TopMetal2 track width
TRACK_SPACE = 400
VIA = 900  # TopVia2 side
STRAP = 2000  # TopMetal1 strap width
STRAP_TO_UNIT = 4000  # strap centre to the nearest unit edge
STRAP_PITCH = 4000
SHEET_MARGIN = 1600  # Metal5 sheet beyond the unit MIM
RING_GAP = 3000
TAP = 1000  # ring strip width


def _um(nm):
    return f"{nm / 1000:.3f}u"


def _snap(nm):
    return int(round(nm / GRID)) * GRID


def _pcell(out, source, name, pcell, params):
    variant = source.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    static = out.create_cell(f"mim_array_{name}")
    static.copy_tree(variant)
    static.flatten(True)

    # Kit texts (sub!) would name nets in extraction, so only the top cell keeps labels.
    for index in out.layer_indexes():
        texts = [shape for shape in static.shapes(index).each() if shape.is_text()]
        for shape in texts:
            static.shapes(index).erase(shape)
    return static


def write(path, rows, ring=True):
    """Draw a MIM array of the given pattern and write it to path (a GDS)."""
    if not rows or not all(rows):
        raise ValueError("the pattern needs at least one site in every row")
    groups = sorted({group for row in rows for group in row})

    kit.pcell_library()
    source = db.Layout()
    source.technology_name = "sg13g2"
    out = db.Layout()
    out.dbu = 0.001
    out.technology_name = "sg13g2"
    top = out.create_cell("mim_array")

    def box(layer, x0, y0, x1, y1):
        top.shapes(out.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def label(layer, text, x, y):
        top.shapes(out.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    # UNITS
    unit = _pcell(out, source, "cmim", "cmim", {"w": _um(UNIT), "l": _um(UNIT)})
    for r, row in enumerate(rows):
        for c, _ in enumerate(row):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(c * PITCH, r * PITCH)))
    array_right = (max(len(row) for row in rows) - 1) * PITCH + UNIT
    array_top = (len(rows) - 1) * PITCH + UNIT

    # BOTTOM PLATE SHEET
    sheet = (-SHEET_MARGIN, -SHEET_MARGIN, array_right + SHEET_MARGIN, array_top + SHEET_MARGIN)
    box(METAL5, *sheet)
    label(METAL5_TEXT, "VSS", sheet[0] + 500, sheet[1] + 500)

    # STRAP PLACES
    # Even groups take the left side and odd groups the right, each pair one strap pitch further out.
    strap_x = {}
    for index, group in enumerate(groups):
        offset = STRAP_TO_UNIT + (index // 2) * STRAP_PITCH
        strap_x[group] = -offset if index % 2 == 0 else array_right + offset

    # TRACKS
    track_y = {group: [] for group in groups}
    for r, row in enumerate(rows):
        present = [group for group in groups if group in row]
        slot = UNIT / len(present)
        if slot < TRACK + TRACK_SPACE:
            raise ValueError(f"row {r} holds {len(present)} groups, and a {UNIT / 1000:g} um unit fits "
                             f"{UNIT // (TRACK + TRACK_SPACE)} tracks")
        row_right = (len(row) - 1) * PITCH + UNIT
        for k, group in enumerate(present):
            y = _snap(r * PITCH + slot * (k + 0.5))
            x = strap_x[group]
            if x < 0:
                box(TOPMETAL2, x - STRAP // 2, y - TRACK // 2, row_right, y + TRACK // 2)
            else:
                box(TOPMETAL2, 0, y - TRACK // 2, x + STRAP // 2, y + TRACK // 2)
            track_y[group].append(y)

            # Drops onto the group's units
            for c, name in enumerate(row):
                if name == group:
                    centre = c * PITCH + UNIT // 2
                    box(TOPVIA2, centre - VIA // 2, y - VIA // 2, centre + VIA // 2, y + VIA // 2)

    # STRAPS AND PORT LABELS
    # Straps are on TopMetal1, so the outer groups' TopMetal2 tracks can cross the inner straps.
    for group in groups:
        x, spans = strap_x[group], track_y[group]
        box(TOPMETAL1, x - STRAP // 2, spans[0] - TRACK // 2, x + STRAP // 2, spans[-1] + TRACK // 2)
        for y in spans:
            box(TOPVIA2, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        label(TOPMETAL2_TEXT, group.upper(), x, spans[0])

    # SUBSTRATE RING
    if ring:
        reach_left = max([SHEET_MARGIN] + [STRAP // 2 - x for x in strap_x.values() if x < 0])
        reach_right = max([SHEET_MARGIN] + [x + STRAP // 2 - array_right for x in strap_x.values() if x > 0])
        left = -reach_left - RING_GAP - TAP
        right = array_right + reach_right + RING_GAP + TAP
        bottom = -SHEET_MARGIN - RING_GAP - TAP
        ring_top = array_top + SHEET_MARGIN + RING_GAP + TAP
        across = _pcell(out, source, "tap_across", "ptap1", {"w": _um(right - left), "l": _um(TAP)})
        side = _pcell(out, source, "tap_side", "ptap1", {"w": _um(ring_top - bottom - 2 * TAP), "l": _um(TAP)})
        for y in (bottom, ring_top - TAP):
            top.insert(db.CellInstArray(across.cell_index(), db.Trans(left, y)))

        # Side strips are turned upright and abut the strips across, so the Activ closes into one loop.
        for x in (left, right - TAP):
            top.insert(db.CellInstArray(side.cell_index(), db.Trans(db.Trans.R90, x + TAP, bottom + TAP)))
            box(METAL1, x + 30, bottom + 30, x + TAP - 30, ring_top - 30)
        label(METAL1_TEXT, "VSS", left + TAP // 2, (bottom + ring_top) // 2)

    out.write(str(path))
