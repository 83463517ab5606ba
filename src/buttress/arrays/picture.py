from pathlib import Path

from ..kit import kit_root

MARGIN = 0.03  # of the layout's larger side, on every edge


class PictureError(RuntimeError):
    pass


def _top_box(gds):
    """The box of the GDS's one top cell, in um."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells; a picture needs exactly one")
    box = tops[0].dbbox()
    if box.empty():
        raise PictureError(f"{gds}: top cell {tops[0].name} is empty")
    return box


def _save(gds, png, width, frame):
    """One view of the GDS through frame, width pixels wide, with the kit's layer colours; returns its height."""
    import klayout.lay as lay

    colours = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not colours.is_file():
        raise PictureError(f"{colours} does not exist")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)

    # The kit's colours are made for a dark background, and Metal2 (#ccccd9) is lost on white.
    view.load_layer_props(str(colours), index, False)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(frame)
    height = max(1, round(width * frame.height() / frame.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, frame, False)
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture to {png}")
    return height


def render(gds, png, width=1200):
    """Render a GDS's top cell to a PNG through KLayout, with the kit's layer colours."""
    box = _top_box(gds)
    margin = MARGIN * max(box.width(), box.height())
    png = Path(png)
    height = _save(Path(gds), png, width, box.enlarged(margin, margin))
    return png, width, height


def render_slices(gds, png, width=1400, slices=6, gap=6):
    """A long, low layout cut into equal slices from left to right and stacked top to bottom, so a row
    of cells stays readable at a page's width."""
    import tempfile

    import klayout.db as db
    import matplotlib.image as image
    import numpy as np

    if slices < 1:
        raise PictureError(f"{slices} slices: at least one is needed")
    box = _top_box(gds)
    step = box.width() / slices
    margin = MARGIN * box.height()
    pieces = []
    with tempfile.TemporaryDirectory() as folder:
        for index in range(slices):
            frame = db.DBox(box.left + index * step, box.bottom - margin, box.left + (index + 1) * step, box.top + margin)
            piece = Path(folder) / f"slice{index}.png"
            _save(Path(gds), piece, width, frame)
            pieces.append(image.imread(piece))
    rows = []
    for piece in pieces:
        rows += [piece, np.full((gap,) + piece.shape[1:], 0.35, dtype=piece.dtype)]
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    image.imsave(png, np.vstack(rows[:-1]))
    return png, width, sum(piece.shape[0] for piece in pieces) + gap * (slices - 1)
