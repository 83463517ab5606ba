import gdstk


def _top(source):
    library = gdstk.read_gds(str(source))
    (top,) = library.top_level()
    return library, top


def _sites(references):
    xs = sorted({round(reference.origin[0], 6) for reference in references})
    ys = sorted({round(reference.origin[1], 6) for reference in references})
    return xs, ys


def shift_unit(source, target, row, column, dx_nm):
    """Move the unit at one site (row 0 at the bottom, dummy ring included) by dx_nm."""
    library, top = _top(source)
    units = [reference for reference in top.references if reference.cell.name.endswith("_unit")]
    xs, ys = _sites(units)
    (unit,) = [reference for reference in units
               if round(reference.origin[0], 6) == xs[column] and round(reference.origin[1], 6) == ys[row]]
    unit.origin = (unit.origin[0] + dx_nm / 1000, unit.origin[1])
    library.write_gds(str(target))


def open_ring(source, target, row):
    """Take out the right-hand side strip of the guard ring beside one row."""
    library, top = _top(source)
    sides = [reference for reference in top.references if reference.cell.name.endswith("_tap_side")]
    right = max(reference.origin[0] for reference in sides)
    column = sorted((reference for reference in sides if reference.origin[0] == right), key=lambda reference: reference.origin[1])
    top.remove(column[row])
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
